// ----------------------------------------------------------------------
// ttd_testmode.sv  Divider and counter for d_cosim on the ring model
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

// ======================================================================
// Divide-by-16
// ======================================================================

module ttd_divider_model (
  input  logic ring,
  input  logic rst_n,
  output logic divided
);

  logic [3:0] count;

  // The CML divider has no reset. This one is cleared by rst_n so that
  // the simulation leaves the unknown state, and it then runs freely.
  always_ff @(posedge ring or negedge rst_n) begin
    if (!rst_n)
      count <= '0;
    else
      count <= count + 1'b1;
  end

  assign divided = count[3];

endmodule

// ======================================================================
// d_cosim top
// ======================================================================

// Icarus hands d_cosim one vector a port, first bit the MSB, so the
// instance line lists the nodes in the order of these vectors.
module ttd_testmode (
  input  logic [3:0] pins_in,    // clk, rst_n, start, ring
  output logic [2:0] pins_out    // sdo, frame, busy
);

  logic clk;
  logic rst_n;
  logic start;
  logic ring;
  logic divided;
  logic sdo;
  logic frame;
  logic busy;

  assign {clk, rst_n, start, ring} = pins_in;
  assign pins_out                  = {sdo, frame, busy};

  ttd_divider_model divider (
    .ring    (ring),
    .rst_n   (rst_n),
    .divided (divided)
  );

  ttd_counter counter (
    .clk   (clk),
    .rst_n (rst_n),
    .start (start),
    .ring  (divided),
    .sdo   (sdo),
    .frame (frame),
    .busy  (busy)
  );

endmodule
