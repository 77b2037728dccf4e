// ----------------------------------------------------------------------
// ttd_counter_tb.sv  Self-checking bench of the test-mode counter
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module ttd_counter_tb;

  localparam real CLK_PERIOD    = 10.0;
  localparam int  GATE_CYCLES   = 1024;
  localparam int  SETTLE_CYCLES = 8;
  localparam int  WORD_BITS     = 14;
  localparam int  LATENCY_SLACK = 40;
  localparam int  FRAME_LIMIT   = 1200;
  localparam int  IDLE_CYCLES   = 20;
  localparam int  RUN_LIMIT     = 20000;
  localparam int  HOLD          = 1000000;
  localparam int  FULL_SCALE    = (1 << WORD_BITS) - 1;

  // A ring edge within APERTURE of a gate transition falls in the setup and
  // hold window of the first synchroniser flop and may be counted either
  // way, so it widens the accepted range by one count. Every other edge in
  // the window must be counted, so the tolerance is zero counts away from a
  // transition and one count beside one.
  localparam real APERTURE      = 0.05;

  logic    clk;
  logic    rst_n;
  logic    start;
  wire     ring;
  wire     sdo;
  wire     frame;
  wire     busy;
  integer  failures;
  integer  seed;
  realtime gate_open;

  ttd_ring_model ring_model (
    .ring (ring)
  );

  ttd_counter dut (
    .clk   (clk),
    .rst_n (rst_n),
    .start (start),
    .ring  (ring),
    .sdo   (sdo),
    .frame (frame),
    .busy  (busy)
  );

  // Clock
  initial clk = 1'b0;
  always #(CLK_PERIOD / 2.0) clk = ~clk;

  // Gate opening
  // Only the opening instant is taken from the design. The window length is
  // the specified GATE_CYCLES, so a short gate shows up as missing counts.
  always @(posedge dut.gate) gate_open = $realtime;

  task automatic fail(input string message);
    failures = failures + 1;
    $display("FAIL at %0.3f us: %s", $realtime / 1000.0, message);
  endtask

  // Expected word
  // The ring-domain count lags the sampled gate by two ring edges, so an
  // edge counts only if two more edges follow it. This matters only for a
  // ring that stops inside the window.
  task automatic expected_range(input realtime open, output int low, output int high);
    realtime close;
    realtime edge_time;
    int      total;

    close = open + GATE_CYCLES * CLK_PERIOD;
    total = ring_model.rising_edges.size();
    low   = 0;
    high  = 0;
    for (int j = 0; j + 2 < total; j++) begin
      edge_time = ring_model.rising_edges[j];
      if (edge_time > open + APERTURE && edge_time < close - APERTURE) begin
        low  = low + 1;
        high = high + 1;
      end else if (edge_time > open - APERTURE && edge_time < close + APERTURE) begin
        high = high + 1;
      end
    end
  endtask

  // One measurement
  // The start is raised at the current negedge when immediate is set, so it
  // follows the previous frame with no idle cycle. busy_start_from and
  // busy_start_width raise start again while the counter is busy.
  task automatic measure(
    input string name,
    input bit    immediate,
    input real   stop_ns,
    input int    busy_start_from,
    input int    busy_start_width
  );
    int                   cycle;
    int                   latency;
    int                   frame_cycles;
    int                   low;
    int                   high;
    bit                   frame_done;
    bit                   stop_set;
    logic [WORD_BITS-1:0] word;

    if (!immediate) begin
      repeat (IDLE_CYCLES) begin
        @(negedge clk);
        if (busy !== 1'b0 || frame !== 1'b0)
          fail($sformatf("%s: busy %b frame %b while idle", name, busy, frame));
      end
    end

    ring_model.rising_edges.delete();
    gate_open    = -1.0;
    latency      = 0;
    frame_cycles = 0;
    frame_done   = 1'b0;
    stop_set     = 1'b0;
    word         = '0;
    start        = 1'b1;

    for (cycle = 1; cycle <= FRAME_LIMIT && !frame_done; cycle++) begin
      @(negedge clk);

      if (cycle == 1 && busy !== 1'b1)
        fail($sformatf("%s: busy %b after start", name, busy));

      if (stop_ns >= 0.0 && gate_open >= 0.0 && !stop_set) begin
        ring_model.stop_after(gate_open + stop_ns);
        stop_set = 1'b1;
      end

      if (frame === 1'b1) begin
        if (frame_cycles == 0)
          latency = cycle;
        word         = {word[WORD_BITS-2:0], sdo};
        frame_cycles = frame_cycles + 1;
        if (busy !== 1'b1)
          fail($sformatf("%s: busy %b during frame", name, busy));
        if (sdo !== 1'b0 && sdo !== 1'b1)
          fail($sformatf("%s: sdo %b during frame", name, sdo));
      end else if (frame === 1'b0 && frame_cycles > 0) begin
        frame_done = 1'b1;
        if (busy !== 1'b0)
          fail($sformatf("%s: busy %b after frame", name, busy));
      end else if (frame !== 1'b0) begin
        fail($sformatf("%s: frame %b", name, frame));
      end else if (cycle > 1 && busy !== 1'b1) begin
        fail($sformatf("%s: busy %b before frame", name, busy));
      end

      start = busy_start_from > 0 && cycle >= busy_start_from
              && cycle < busy_start_from + busy_start_width;
    end

    if (!frame_done) begin
      fail($sformatf("%s: no complete frame within %0d cycles", name, FRAME_LIMIT));
      return;
    end

    if (frame_cycles != WORD_BITS)
      fail($sformatf("%s: frame high %0d cycles", name, frame_cycles));

    if (latency < GATE_CYCLES + SETTLE_CYCLES || latency > GATE_CYCLES + SETTLE_CYCLES + LATENCY_SLACK)
      fail($sformatf("%s: frame began %0d cycles after start", name, latency));

    if (gate_open < 0.0) begin
      fail($sformatf("%s: gate never opened", name));
      return;
    end

    expected_range(gate_open, low, high);
    low  = low < FULL_SCALE ? low : FULL_SCALE;
    high = high < FULL_SCALE ? high : FULL_SCALE;
    if (word < low || word > high)
      fail($sformatf("%s: word %0d, accepted %0d to %0d", name, word, low, high));
    else
      $display("pass %s: word %0d, accepted %0d to %0d", name, word, low, high);
  endtask

  // Watchdog
  initial begin
    #(RUN_LIMIT * CLK_PERIOD);
    fail($sformatf("bench not finished after %0d cycles", RUN_LIMIT));
    $display("failures = %0d", failures);
    $finish;
  end

  // Cases
  initial begin
    failures  = 0;
    gate_open = -1.0;
    start     = 1'b0;
    rst_n     = 1'b0;
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;
    ring_model.set_seed(seed);

    ring_model.run(2.0);
    repeat (5) @(negedge clk);
    rst_n = 1'b1;

    measure("2.0 GHz", 1'b0, -1.0, 0, 0);

    ring_model.run(3.3);
    measure("3.3 GHz", 1'b0, -1.0, 0, 0);

    ring_model.run(5.0);
    measure("5.0 GHz", 1'b0, -1.0, 0, 0);

    measure("5.0 GHz stopped 5 us into the gate", 1'b0, 5000.0, 0, 0);

    ring_model.halt();
    measure("no ring", 1'b0, -1.0, 0, 0);

    ring_model.run(3.3);
    measure("3.3 GHz, start during the gate", 1'b0, -1.0, 500, 1);

    measure("3.3 GHz, start held through the frame", 1'b0, -1.0, 1035, HOLD);

    ring_model.run(5.0);
    measure("5.0 GHz, back-to-back", 1'b1, -1.0, 0, 0);

    ring_model.run(2.0);
    measure("2.0 GHz, back-to-back", 1'b1, -1.0, 1045, 3);

    measure("2.0 GHz after back-to-back", 1'b0, -1.0, 0, 0);

    // Word bits
    // These rings lie outside the 2 to 5 GHz range. They give an odd word,
    // a word with the MSB set and a saturated word.
    ring_model.run(4.567);
    measure("4.567 GHz", 1'b0, -1.0, 0, 0);

    ring_model.run(20.0);
    measure("20 GHz", 1'b0, -1.0, 0, 0);

    ring_model.run(26.0);
    measure("26 GHz", 1'b0, -1.0, 0, 0);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
