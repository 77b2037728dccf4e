// ----------------------------------------------------------------------
// ttd_counter_reset_tb.sv  Unknown-output check of the counter reset
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module ttd_counter_reset_tb;

  localparam real CLK_PERIOD     = 10.0;
  localparam int  RESET_CYCLES   = 20;
  localparam int  RELEASE_CYCLES = 100;
  localparam int  MEASURE_CYCLES = 1200;
  localparam int  ABORT_CYCLE    = 500;
  localparam int  OUTPUTS        = 6;

  logic               clk;
  logic               rst_n;
  logic               start;
  logic               ring_idle;
  wire                ring_running;
  wire                sdo_idle;
  wire                frame_idle;
  wire                busy_idle;
  wire                sdo_running;
  wire                frame_running;
  wire                busy_running;
  wire  [OUTPUTS-1:0] outputs;
  bit   [OUTPUTS-1:0] unknown;
  int                 checks;
  integer             seed;

  string names [OUTPUTS] = '{
    "busy with ring running", "frame with ring running", "sdo with ring running",
    "busy with ring idle", "frame with ring idle", "sdo with ring idle"
  };

  ttd_ring_model ring_model (
    .ring (ring_running)
  );

  // Idle and running rings
  // Both instances share clk, rst_n and start, so each sequence below is
  // seen once with a dead ring and once with a toggling ring.
  ttd_counter dut_idle (
    .clk   (clk),
    .rst_n (rst_n),
    .start (start),
    .ring  (ring_idle),
    .sdo   (sdo_idle),
    .frame (frame_idle),
    .busy  (busy_idle)
  );

  ttd_counter dut_running (
    .clk   (clk),
    .rst_n (rst_n),
    .start (start),
    .ring  (ring_running),
    .sdo   (sdo_running),
    .frame (frame_running),
    .busy  (busy_running)
  );

  assign outputs = {sdo_idle, frame_idle, busy_idle, sdo_running, frame_running, busy_running};

  // Clock
  initial clk = 1'b0;
  always #(CLK_PERIOD / 2.0) clk = ~clk;

  task automatic check_outputs(input string phase);
    checks = checks + 1;
    for (int i = 0; i < OUTPUTS; i++) begin
      if ((outputs[i] !== 1'b0 && outputs[i] !== 1'b1) && !unknown[i]) begin
        unknown[i] = 1'b1;
        $display("UNKNOWN %s is %b at %0.3f us, %s", names[i], outputs[i],
                 $realtime / 1000.0, phase);
      end
    end
  endtask

  task automatic check_cycles(input int cycles, input string phase);
    repeat (cycles) begin
      @(negedge clk);
      check_outputs(phase);
    end
  endtask

  // Sequence
  // No register in the design has an initial value, so every output must
  // start unknown. A known output before reset would hide a missing reset,
  // and the run then ends without a figure.
  initial begin
    checks    = 0;
    unknown   = '0;
    ring_idle = 1'b0;
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;
    ring_model.set_seed(seed);
    ring_model.run(3.3);

    #0.5;
    if (outputs !== {OUTPUTS{1'bx}}) begin
      $display("PRECONDITION outputs %b before reset, expected all unknown", outputs);
      $finish;
    end

    // Reset from unknown
    #0.5;
    rst_n = 1'b0;
    #0.5;
    check_outputs("reset just asserted");
    check_cycles(RESET_CYCLES / 2, "reset held, start unknown");
    start = 1'b0;
    check_cycles(RESET_CYCLES / 2, "reset held");

    // Release between clock edges
    #2.0;
    rst_n = 1'b1;
    check_cycles(RELEASE_CYCLES, "after release");

    // Full measurement
    start = 1'b1;
    check_cycles(1, "start");
    start = 1'b0;
    check_cycles(MEASURE_CYCLES, "measurement");

    // Reset inside the gate
    start = 1'b1;
    check_cycles(1, "second start");
    start = 1'b0;
    check_cycles(ABORT_CYCLE, "second measurement");
    #3.0;
    rst_n = 1'b0;
    #0.5;
    check_outputs("reset asserted inside the gate");
    check_cycles(RESET_CYCLES, "reset held inside the gate");
    #2.0;
    rst_n = 1'b1;
    check_cycles(RELEASE_CYCLES, "after second release");

    // Measurement after the abort
    start = 1'b1;
    check_cycles(1, "third start");
    start = 1'b0;
    check_cycles(MEASURE_CYCLES, "third measurement");

    if (checks == 0) begin
      $display("PRECONDITION no output was checked");
      $finish;
    end

    $display("output checks: %0d", checks);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
