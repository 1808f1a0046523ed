// buf_x2: static CMOS buffer, drive 2
// Written by icdualrail from the cell's circuit and the typical Liberty.
// Each delay is the Liberty entry at an input slew of 0.0966 ns and the second-smallest load.
`timescale 1ns / 1ps
module buf_x2 (A, Y);
  input A;
  output Y;
  assign Y = A;
  specify
    (A => Y) = (0.087861, 0.092694);
  endspecify
endmodule
