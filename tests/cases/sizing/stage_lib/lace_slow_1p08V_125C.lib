/* Liberty case for the stagecheck tests: INV_X1 A as in lib/lace_slow_1p08V_125C.lib */
library (lace_slow_1p08V_125C) {
  cell (INV_X1) {
    pin (A) {
      capacitance : 0.00296079;
    }
  }
}
