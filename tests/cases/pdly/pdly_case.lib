/* A test input of benches/pdly.py (tests/test_pdly.py): a minimal Liberty holding ebd_pdly2_1's pin X, four
   when groups and the default group, all on one index_2 (4 to 100 fF). The bench reads index_2 alone: every
   value is a placeholder 1, no characterised delay. A hand-made case. */
library (pdly_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (ebd_delay_3x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.04, 0.2, 3.2");
    index_2 ("0.004, 0.00681, 0.0116, 0.0198, 0.0337, 0.0574, 0.1");
  }
  cell (ebd_pdly2_1) {
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (D0) {
      direction : input;
      capacitance : 0.003;
    }
    pin (D1) {
      direction : input;
      capacitance : 0.003;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!D0&!D1";
        sdf_cond : "D0 == 1'b0 && D1 == 1'b0";
        cell_rise (ebd_delay_3x7) {
          index_1 ("0.04, 0.2, 3.2");
          index_2 ("0.004, 0.00681, 0.0116, 0.0198, 0.0337, 0.0574, 0.1");
          values ( \
            "1, 1, 1, 1, 1, 1, 1", \
            "1, 1, 1, 1, 1, 1, 1", \
            "1, 1, 1, 1, 1, 1, 1" \
          );
        }
        rise_transition (ebd_delay_3x7) {
          index_1 ("0.04, 0.2, 3.2");
          index_2 ("0.004, 0.00681, 0.0116, 0.0198, 0.0337, 0.0574, 0.1");
          values ( \
            "1, 1, 1, 1, 1, 1, 1", \
            "1, 1, 1, 1, 1, 1, 1", \
            "1, 1, 1, 1, 1, 1, 1" \
          );
        }
        cell_fall (ebd_delay_3x7) {
          index_1 ("0.04, 0.2, 3.2");
          index_2 ("0.004, 0.00681, 0.0116, 0.0198, 0.0337, 0.0574, 0.1");
          values ( \
            "1, 1, 1, 1, 1, 1, 1", \
            "1, 1, 1, 1, 1, 1, 1", \
            "1, 1, 1, 1, 1, 1, 1" \
          );
        }
        fall_transition (ebd_delay_3x7) {
          index_1 ("0.04, 0.2, 3.2");
          index_2 ("0.004, 0.00681, 0.0116, 0.0198, 0.0337, 0.0574, 0.1");
          values ( \
            "1, 1, 1, 1, 1, 1, 1", \
            "1, 1, 1, 1, 1, 1, 1", \
            "1, 1, 1, 1, 1, 1, 1" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "D0&!D1";
        sdf_cond : "D0 == 1'b1 && D1 == 1'b0";
        cell_rise (ebd_delay_3x7) {
          index_1 ("0.04, 0.2, 3.2");
          index_2 ("0.004, 0.00681, 0.0116, 0.0198, 0.0337, 0.0574, 0.1");
          values ( \
            "1, 1, 1, 1, 1, 1, 1", \
            "1, 1, 1, 1, 1, 1, 1", \
            "1, 1, 1, 1, 1, 1, 1" \
          );
        }
        rise_transition (ebd_delay_3x7) {
          index_1 ("0.04, 0.2, 3.2");
          index_2 ("0.004, 0.00681, 0.0116, 0.0198, 0.0337, 0.0574, 0.1");
          values ( \
            "1, 1, 1, 1, 1, 1, 1", \
            "1, 1, 1, 1, 1, 1, 1", \
            "1, 1, 1, 1, 1, 1, 1" \
          );
        }
        cell_fall (ebd_delay_3x7) {
          index_1 ("0.04, 0.2, 3.2");
          index_2 ("0.004, 0.00681, 0.0116, 0.0198, 0.0337, 0.0574, 0.1");
          values ( \
            "1, 1, 1, 1, 1, 1, 1", \
            "1, 1, 1, 1, 1, 1, 1", \
            "1, 1, 1, 1, 1, 1, 1" \
          );
        }
        fall_transition (ebd_delay_3x7) {
          index_1 ("0.04, 0.2, 3.2");
          index_2 ("0.004, 0.00681, 0.0116, 0.0198, 0.0337, 0.0574, 0.1");
          values ( \
            "1, 1, 1, 1, 1, 1, 1", \
            "1, 1, 1, 1, 1, 1, 1", \
            "1, 1, 1, 1, 1, 1, 1" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!D0&D1";
        sdf_cond : "D0 == 1'b0 && D1 == 1'b1";
        cell_rise (ebd_delay_3x7) {
          index_1 ("0.04, 0.2, 3.2");
          index_2 ("0.004, 0.00681, 0.0116, 0.0198, 0.0337, 0.0574, 0.1");
          values ( \
            "1, 1, 1, 1, 1, 1, 1", \
            "1, 1, 1, 1, 1, 1, 1", \
            "1, 1, 1, 1, 1, 1, 1" \
          );
        }
        rise_transition (ebd_delay_3x7) {
          index_1 ("0.04, 0.2, 3.2");
          index_2 ("0.004, 0.00681, 0.0116, 0.0198, 0.0337, 0.0574, 0.1");
          values ( \
            "1, 1, 1, 1, 1, 1, 1", \
            "1, 1, 1, 1, 1, 1, 1", \
            "1, 1, 1, 1, 1, 1, 1" \
          );
        }
        cell_fall (ebd_delay_3x7) {
          index_1 ("0.04, 0.2, 3.2");
          index_2 ("0.004, 0.00681, 0.0116, 0.0198, 0.0337, 0.0574, 0.1");
          values ( \
            "1, 1, 1, 1, 1, 1, 1", \
            "1, 1, 1, 1, 1, 1, 1", \
            "1, 1, 1, 1, 1, 1, 1" \
          );
        }
        fall_transition (ebd_delay_3x7) {
          index_1 ("0.04, 0.2, 3.2");
          index_2 ("0.004, 0.00681, 0.0116, 0.0198, 0.0337, 0.0574, 0.1");
          values ( \
            "1, 1, 1, 1, 1, 1, 1", \
            "1, 1, 1, 1, 1, 1, 1", \
            "1, 1, 1, 1, 1, 1, 1" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "D0&D1";
        sdf_cond : "D0 == 1'b1 && D1 == 1'b1";
        cell_rise (ebd_delay_3x7) {
          index_1 ("0.04, 0.2, 3.2");
          index_2 ("0.004, 0.00681, 0.0116, 0.0198, 0.0337, 0.0574, 0.1");
          values ( \
            "1, 1, 1, 1, 1, 1, 1", \
            "1, 1, 1, 1, 1, 1, 1", \
            "1, 1, 1, 1, 1, 1, 1" \
          );
        }
        rise_transition (ebd_delay_3x7) {
          index_1 ("0.04, 0.2, 3.2");
          index_2 ("0.004, 0.00681, 0.0116, 0.0198, 0.0337, 0.0574, 0.1");
          values ( \
            "1, 1, 1, 1, 1, 1, 1", \
            "1, 1, 1, 1, 1, 1, 1", \
            "1, 1, 1, 1, 1, 1, 1" \
          );
        }
        cell_fall (ebd_delay_3x7) {
          index_1 ("0.04, 0.2, 3.2");
          index_2 ("0.004, 0.00681, 0.0116, 0.0198, 0.0337, 0.0574, 0.1");
          values ( \
            "1, 1, 1, 1, 1, 1, 1", \
            "1, 1, 1, 1, 1, 1, 1", \
            "1, 1, 1, 1, 1, 1, 1" \
          );
        }
        fall_transition (ebd_delay_3x7) {
          index_1 ("0.04, 0.2, 3.2");
          index_2 ("0.004, 0.00681, 0.0116, 0.0198, 0.0337, 0.0574, 0.1");
          values ( \
            "1, 1, 1, 1, 1, 1, 1", \
            "1, 1, 1, 1, 1, 1, 1", \
            "1, 1, 1, 1, 1, 1, 1" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ebd_delay_3x7) {
          index_1 ("0.04, 0.2, 3.2");
          index_2 ("0.004, 0.00681, 0.0116, 0.0198, 0.0337, 0.0574, 0.1");
          values ( \
            "1, 1, 1, 1, 1, 1, 1", \
            "1, 1, 1, 1, 1, 1, 1", \
            "1, 1, 1, 1, 1, 1, 1" \
          );
        }
        rise_transition (ebd_delay_3x7) {
          index_1 ("0.04, 0.2, 3.2");
          index_2 ("0.004, 0.00681, 0.0116, 0.0198, 0.0337, 0.0574, 0.1");
          values ( \
            "1, 1, 1, 1, 1, 1, 1", \
            "1, 1, 1, 1, 1, 1, 1", \
            "1, 1, 1, 1, 1, 1, 1" \
          );
        }
        cell_fall (ebd_delay_3x7) {
          index_1 ("0.04, 0.2, 3.2");
          index_2 ("0.004, 0.00681, 0.0116, 0.0198, 0.0337, 0.0574, 0.1");
          values ( \
            "1, 1, 1, 1, 1, 1, 1", \
            "1, 1, 1, 1, 1, 1, 1", \
            "1, 1, 1, 1, 1, 1, 1" \
          );
        }
        fall_transition (ebd_delay_3x7) {
          index_1 ("0.04, 0.2, 3.2");
          index_2 ("0.004, 0.00681, 0.0116, 0.0198, 0.0337, 0.0574, 0.1");
          values ( \
            "1, 1, 1, 1, 1, 1, 1", \
            "1, 1, 1, 1, 1, 1, 1", \
            "1, 1, 1, 1, 1, 1, 1" \
          );
        }
      }
    }
  }
}
