library (t_compare) {
  cell (t_buf_1) {
    area : 7.2;
    pin (A) {
      direction : input;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (ebd_delay_3x3) {
          index_1 ("0.04, 0.2, 3.2");
          index_2 ("0.005, 0.01, 0.1");
          values ( \
            "0.101, 0.102, 0.103", \
            "0.111, 0.112, 0.113", \
            "0.121, 0.122, 0.123" \
          );
        }
        rise_transition (ebd_delay_3x3) {
          index_1 ("0.04, 0.2, 3.2");
          index_2 ("0.005, 0.01, 0.1");
          values ( \
            "0.201, 0.202, 0.203", \
            "0.211, 0.212, 0.213", \
            "0.221, 0.222, 0.223" \
          );
        }
        cell_fall (ebd_delay_3x3) {
          index_1 ("0.04, 0.2, 3.2");
          index_2 ("0.005, 0.01, 0.1");
          values ( \
            "0.301, 0.302, 0.303", \
            "0.311, 0.312, 0.313", \
            "0.321, 0.322, 0.323" \
          );
        }
        fall_transition (ebd_delay_3x3) {
          index_1 ("0.04, 0.2, 3.2");
          index_2 ("0.005, 0.01, 0.1");
          values ( \
            "0.401, 0.402, 0.403", \
            "0.411, 0.412, 0.413", \
            "0.421, 0.422, 0.423" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ebd_energy_3x3) {
          index_1 ("0.04, 0.2, 3.2");
          index_2 ("0.005, 0.01, 0.1");
          values ( \
            "0.501, 0.502, 0.503", \
            "0.511, 0.512, 0.513", \
            "0.521, 0.522, 0.523" \
          );
        }
        fall_power (ebd_energy_3x3) {
          index_1 ("0.04, 0.2, 3.2");
          index_2 ("0.005, 0.01, 0.1");
          values ( \
            "0.601, 0.602, 0.603", \
            "0.611, 0.612, 0.613", \
            "0.621, 0.622, 0.623" \
          );
        }
      }
    }
  }
}
