// inv_x1: static CMOS inverter, drive 1
// Written by icdualrail from the cell's circuit and the typical Liberty.
// Each delay is the Liberty entry at an input slew of 0.0966 ns and the second-smallest load.
`timescale 1ns / 1ps
module inv_x1 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
  specify
    (A => Y) = (0.056087, 0.052795);
  endspecify
endmodule
