/* Static CMOS cells that the resizer may insert, pins and functions only */
library (netcompare_buffers) {
  nom_voltage : 1.2;
  nom_temperature : 25;
  cell (buf_x2) {
    area : 2.9;
    pg_pin (VDD) {
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "A";
    }
  }
  cell (inv_x1) {
    area : 1.8;
    pg_pin (VDD) {
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
