/* Written apart from the characteriser: the new Liberty format's groups (one timing and one internal_power group per
   input, output and state of the other inputs, `when` in pin order) for four cells, each table one
   point; tests/test_libresim.py checks them against the Verilog models and edits copies. */
library (model_cases) {
  voltage_map (VDDH, 1.8);
  voltage_map (VDDL, 0.4);
  voltage_map (VSS, 0);
  cell (udvolt_inv_1) {
    area : 5;
    cell_leakage_power : 0.1;
    leakage_power () {
      when : "!A";
      value : 0.1;
    }
    leakage_power () {
      when : "A";
      value : 0.1;
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.002;
      fall_capacitance : 0.002;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "(!A)";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        rise_transition (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        cell_fall (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        fall_transition (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        fall_power (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
      }
    }
  }
  cell (udvolt_xor2_1) {
    area : 5;
    cell_leakage_power : 0.1;
    leakage_power () {
      when : "!A&!B";
      value : 0.1;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.1;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.1;
    }
    leakage_power () {
      when : "A&B";
      value : 0.1;
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.002;
      fall_capacitance : 0.002;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.002;
      fall_capacitance : 0.002;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
    }
    pin (X) {
      direction : output;
      function : "(!A&B)|(A&!B)";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        rise_transition (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        cell_fall (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        fall_transition (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        fall_power (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        rise_transition (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        cell_fall (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        fall_transition (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        fall_power (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        cell_rise (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        rise_transition (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        cell_fall (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        fall_transition (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        fall_power (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        rise_transition (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        cell_fall (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        fall_transition (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        fall_power (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
      }
    }
  }
  cell (udvolt_a21oi_1) {
    area : 5;
    cell_leakage_power : 0.1;
    leakage_power () {
      when : "!A1&!A2&!B1";
      value : 0.1;
    }
    leakage_power () {
      when : "!A1&!A2&B1";
      value : 0.1;
    }
    leakage_power () {
      when : "!A1&A2&!B1";
      value : 0.1;
    }
    leakage_power () {
      when : "!A1&A2&B1";
      value : 0.1;
    }
    leakage_power () {
      when : "A1&!A2&!B1";
      value : 0.1;
    }
    leakage_power () {
      when : "A1&!A2&B1";
      value : 0.1;
    }
    leakage_power () {
      when : "A1&A2&!B1";
      value : 0.1;
    }
    leakage_power () {
      when : "A1&A2&B1";
      value : 0.1;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.002;
      fall_capacitance : 0.002;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      internal_power () {
        when : "!A2&!B1";
        rise_power (p1) { index_1 ("0.01"); values ("0.001"); }
        fall_power (p1) { index_1 ("0.01"); values ("0.001"); }
      }
    }
    pin (A2) {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.002;
      fall_capacitance : 0.002;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      internal_power () {
        when : "!A1&!B1";
        rise_power (p1) { index_1 ("0.01"); values ("0.001"); }
        fall_power (p1) { index_1 ("0.01"); values ("0.001"); }
      }
    }
    pin (B1) {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.002;
      fall_capacitance : 0.002;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      internal_power () {
        when : "A1&A2";
        rise_power (p1) { index_1 ("0.01"); values ("0.001"); }
        fall_power (p1) { index_1 ("0.01"); values ("0.001"); }
      }
    }
    pin (Y) {
      direction : output;
      function : "!((A1&A2)|B1)";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A2&!B1";
        cell_rise (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        rise_transition (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        cell_fall (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        fall_transition (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
      }
      internal_power () {
        related_pin : "A1";
        when : "A2&!B1";
        rise_power (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        fall_power (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1&!B1";
        cell_rise (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        rise_transition (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        cell_fall (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        fall_transition (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
      }
      internal_power () {
        related_pin : "A2";
        when : "A1&!B1";
        rise_power (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        fall_power (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1&!A2";
        cell_rise (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        rise_transition (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        cell_fall (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        fall_transition (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
      }
      internal_power () {
        related_pin : "B1";
        when : "!A1&!A2";
        rise_power (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        fall_power (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1&A2";
        cell_rise (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        rise_transition (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        cell_fall (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        fall_transition (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
      }
      internal_power () {
        related_pin : "B1";
        when : "!A1&A2";
        rise_power (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        fall_power (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1&!A2";
        cell_rise (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        rise_transition (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        cell_fall (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        fall_transition (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
      }
      internal_power () {
        related_pin : "B1";
        when : "A1&!A2";
        rise_power (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        fall_power (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
      }
    }
  }
  cell (udvolt_mux2_1) {
    area : 5;
    cell_leakage_power : 0.1;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 0.1;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 0.1;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 0.1;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 0.1;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 0.1;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 0.1;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 0.1;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 0.1;
    }
    pin (A0) {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.002;
      fall_capacitance : 0.002;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      internal_power () {
        when : "!A1&S";
        rise_power (p1) { index_1 ("0.01"); values ("0.001"); }
        fall_power (p1) { index_1 ("0.01"); values ("0.001"); }
      }
    }
    pin (A1) {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.002;
      fall_capacitance : 0.002;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      internal_power () {
        when : "!A0&!S";
        rise_power (p1) { index_1 ("0.01"); values ("0.001"); }
        fall_power (p1) { index_1 ("0.01"); values ("0.001"); }
      }
    }
    pin (S) {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.002;
      fall_capacitance : 0.002;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      internal_power () {
        when : "!A0&!A1";
        rise_power (p1) { index_1 ("0.01"); values ("0.001"); }
        fall_power (p1) { index_1 ("0.01"); values ("0.001"); }
      }
    }
    pin (X) {
      direction : output;
      function : "(A0&!S)|(A1&S)";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A1&!S";
        cell_rise (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        rise_transition (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        cell_fall (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        fall_transition (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
      }
      internal_power () {
        related_pin : "A0";
        when : "!A1&!S";
        rise_power (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        fall_power (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
      }
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A1&!S";
        cell_rise (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        rise_transition (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        cell_fall (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        fall_transition (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
      }
      internal_power () {
        related_pin : "A0";
        when : "A1&!S";
        rise_power (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        fall_power (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A0&S";
        cell_rise (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        rise_transition (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        cell_fall (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        fall_transition (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
      }
      internal_power () {
        related_pin : "A1";
        when : "!A0&S";
        rise_power (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        fall_power (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A0&S";
        cell_rise (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        rise_transition (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        cell_fall (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        fall_transition (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
      }
      internal_power () {
        related_pin : "A1";
        when : "A0&S";
        rise_power (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        fall_power (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A0&A1";
        cell_rise (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        rise_transition (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        cell_fall (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        fall_transition (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        fall_power (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A0&!A1";
        cell_rise (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        rise_transition (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        cell_fall (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        fall_transition (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
        fall_power (t1) {
          index_1 ("0.01"); index_2 ("0.0005"); values ("0.1");
        }
      }
    }
  }
}
