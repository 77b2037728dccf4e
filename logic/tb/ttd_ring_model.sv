// ----------------------------------------------------------------------
// ttd_ring_model.sv  Behavioural divided ring for the counter benches
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module ttd_ring_model #(
  parameter int DIVIDE = 16
) (
  output logic ring
);

  real     period;
  real     start_delay;
  realtime stop_at;
  realtime next_edge;
  realtime rising_edges[$];
  int      generation;
  int      generation_seen;
  integer  seed;

  initial begin
    ring       = 1'b0;
    period     = 0.0;
    stop_at    = 0.0;
    generation = 0;
    seed       = 1;
  end

  // Control
  task automatic set_seed(input integer value);
    seed = value;
  endtask

  task automatic run(input real ring_ghz);
    period      = DIVIDE / ring_ghz;
    start_delay = period * $dist_uniform(seed, 0, 999999) / 1.0e6;
    stop_at     = 1.0e18;
    generation  = generation + 1;
  endtask

  task automatic stop_after(input realtime when);
    stop_at = when;
  endtask

  task automatic halt();
    period     = 0.0;
    generation = generation + 1;
  endtask

  // Edge generator
  // Edges are placed on an absolute time grid so that the 1 ps time
  // precision does not accumulate into a frequency error. The ring always
  // stops low, and a new run starts after a random fraction of a period.
  always begin
    wait (period > 0.0);
    generation_seen = generation;
    next_edge       = $realtime + start_delay;

    while (generation_seen == generation && next_edge < stop_at) begin
      #(next_edge - $realtime);
      if (generation_seen != generation || $realtime >= stop_at)
        break;
      ring = 1'b1;
      rising_edges.push_back($realtime);
      #(period / 2.0);
      ring      = 1'b0;
      next_edge = next_edge + period;
    end

    wait (generation_seen != generation);
  end

endmodule
