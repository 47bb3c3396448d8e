library (demo_garbled_statetable) {
  cell (demo_clock_gate) {
    area : 12.5;
    cell_footprint : "demo_cg";
    clock_gating_integrated_cell : "latch_posedge";
    dont_use : true;
    statetable ("CLK GATE", "int_GATE") {
      table : "L L : - : L,\
               L H - : H,\
               H - : - : N";
    }
    pin (int_GATE) {
      direction : internal;
      internal_node : "int_GATE";
    }
    pin (GCLK) {
      clock_gate_out_pin : true;
      direction : output;
      state_function : "CLK * int_GATE";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
      }
    }
    pin (CLK) {
      clock : true;
      clock_gate_clock_pin : true;
      direction : input;
    }
    pin (GATE) {
      clock_gate_enable_pin : true;
      direction : input;
    }
  }
}
