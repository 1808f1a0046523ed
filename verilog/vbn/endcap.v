// endcap: isolation ring closure and substrate tie at a row end
// Written by icdualrail from the cell's circuit.
`timescale 1ns / 1ps
module endcap ();
endmodule
