exsyl_inv_1 Y under an NMOS strike, critical charge by bisection
* The struck node is high (A low) and the strike pulls charge from it to VSS. The pulse is written as the
* difference of two exponentials, I0 (exp(-t/tf) - exp(-t/tau)) with tau = tr tf / (tr + tf), which equals
* I0 (1 - exp(-t/tr)) exp(-t/tf), and its charge is I0 (tf - tau) = I0 tf^2 / (tr + tf).
* Run it from a folder that holds the kit's .spiceinit, with PDK_ROOT and PDK=ihp-sg13g2 set.

.lib cornerMOSlv.lib mos_tt
.temp 25
.include ../build/extracted/exsyl_inv_1.spice
.include ../build/extracted/sg13g2_inv_1.spice

.param supply=1.2
.param charge=25f
.param rise=5p fall=50p delay=50p
.param peak={charge*(rise+fall)/(fall*fall)}
.param inner={rise*fall/(rise+fall)}

vsupply vdd 0 {supply}
vground vss 0 0
vinput a 0 0
xstruck a y vdd vss exsyl_inv_1
xload z y vdd vss sg13g2_inv_1
istrike y vss exp(0 {peak} {delay} {inner} {delay} {fall})

.control
* the loop state is kept in variables, because each tran opens a new plot that the vectors of the last one leave
set low = 0
set high = 25e-15
set found = 0

* double the bound until Z crosses half the supply, at most six times
repeat 7
  alterparam charge = $high
  reset
  tran 0.5p 1n
  meas tran zmax max v(z) from=50p to=1n
  if zmax > 0.6
    set found = 1
    break
  end
  set low = $high
  let doubled = 2 * $high
  set high = $&doubled
  destroy all
end

if $found = 0
  echo hand_deck_error = no upset up to the last bound
  quit 1
end

* halve the bracket sixteen times
repeat 16
  let middle = ($low + $high) / 2
  set middle = $&middle
  alterparam charge = $middle
  reset
  tran 0.5p 1n
  meas tran zmax max v(z) from=50p to=1n
  if zmax > 0.6
    set high = $middle
  else
    set low = $middle
  end
  destroy all
end

echo hand_critical_charge = $high
quit 0
.endc
.end
