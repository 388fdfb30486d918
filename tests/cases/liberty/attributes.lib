library (attributes) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,ff);
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0.0);
  define (drive_strength, cell, integer);
  define (process_corner, library, string);
  nom_temperature : -40;
  nom_voltage : 1.2;
  in_place_swap_mode : match_footprint;
  cell (nand) {
    area : 7.2576;
    drive_strength : 1;
    pin (Y) {
      direction : output;
      function : !(A & B);
      max_capacitance : 3.0e-01;
      timing () {
        related_pin : A;
        timing_sense : negative_unate;
        sdf_cond : A == 1'b1;
        when : A&!B|B';
        cell_fall (scalar) {
          values ("0.05");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (scalar) {
          values ("0");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 2.5;
    }
    pin (B) {
      direction : input;
      capacitance : +1.5e+00;
    }
  }
}
