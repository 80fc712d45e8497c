/* every central cell is named, but the exsyl_buf_6 group is never closed */
library (block_garbled) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (exsyl_inv_1) {
    area : 5.4432;
  }
  cell (exsyl_inv_3) {
    area : 7.2576;
  }
  cell (exsyl_buf_6) {
    area : 9.072;
  cell (exsyl_clkbuf_4) {
    area : 10.8864;
  }
}
