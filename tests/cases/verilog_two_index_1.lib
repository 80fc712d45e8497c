library (verilog_two_index_1) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.2526");
    index_2 ("0.00818, 0.0234, 0.0669");
  }
  cell (exsyl_inv_1) {
    pg_pin (VDD) {
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.2526");
          index_2 ("0.00818, 0.0234, 0.0669");
          values ("0.02687, 0.05628, 0.1403", "0.04355, 0.07296, 0.157", "0.07677, 0.1062, 0.1902");
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.2526");
          index_1 ("0.0186, 0.0966, 0.2526");
          index_2 ("0.00818, 0.0234, 0.0669");
          values ("0.0199, 0.04139, 0.1028", "0.03315, 0.05464, 0.116", "0.0595, 0.081, 0.1424");
        }
      }
    }
  }
}
