library (demo_state_groups) {
  cell (demo_clock_gate) {
    area : 12.5;
    cell_footprint : "demo_cg";
    clock_gating_integrated_cell : "latch_posedge";
    dont_use : true;
    statetable ("CLK GATE", "int_GATE") {
      table : "L L : - : L,\
               L H : - : H,\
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
  cell (demo_latch) {
    area : 20.25;
    cell_footprint : "demo_latch";
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
      }
      timing () {
        related_pin : "EN";
        timing_sense : non_unate;
        timing_type : rising_edge;
      }
    }
    pin (D) {
      direction : input;
    }
    pin (EN) {
      clock : true;
      direction : input;
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "EN";
    }
  }
  cell (demo_scan_flop) {
    area : 40.5;
    cell_footprint : "demo_sdff";
    dont_touch : true;
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        sdf_cond : "SE == 1'b1";
        timing_sense : non_unate;
        timing_type : rising_edge;
        when : "SE";
      }
    }
    pin (CLK) {
      clock : true;
      direction : input;
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
    }
    pin (SI) {
      direction : input;
      nextstate_type : scan_in;
    }
    pin (SE) {
      direction : input;
      nextstate_type : scan_enable;
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "(SE*SI)+(!SE*D)";
    }
    test_cell () {
      pin (Q) {
        direction : output;
        function : "IQ";
        signal_type : test_scan_out;
      }
      pin (CLK) {
        direction : input;
      }
      pin (D) {
        direction : input;
      }
      pin (SI) {
        direction : input;
        signal_type : test_scan_in;
      }
      pin (SE) {
        direction : input;
        signal_type : test_scan_enable;
      }
      ff (IQ,IQN) {
        clocked_on : "CLK";
        next_state : "D";
      }
    }
  }
}
