// ----------------------------------------------------------------------
// ttd_counter.sv  Test-mode ring frequency counter
// ----------------------------------------------------------------------

// ======================================================================
// Reset synchroniser
// ======================================================================

// Asserts at once and releases on the second clock edge.
module ttd_reset_sync (
  input  logic clk,
  input  logic clear_n,
  output logic reset_n
);

  logic reset_meta;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      reset_meta <= 1'b0;
      reset_n    <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n    <= reset_meta;
    end
  end

endmodule

// ======================================================================
// Ring domain
// ======================================================================

module ttd_counter_ring #(
  parameter int WIDTH = 14
) (
  input  logic             ring,
  input  logic             clear_n,
  input  logic             gate,
  output logic [WIDTH-1:0] gray
);

  logic             reset_n;
  logic             gate_meta;
  logic             gate_sync;
  logic [WIDTH-1:0] count;
  logic [WIDTH-1:0] count_next;

  ttd_reset_sync ring_reset (
    .clk     (ring),
    .clear_n (clear_n),
    .reset_n (reset_n)
  );

  assign count_next = count + 1'b1;

  // Gate synchroniser and Gray count
  // The count saturates rather than wraps, so a runaway ring reads full
  // scale instead of a small plausible word.
  always_ff @(posedge ring or negedge reset_n) begin
    if (!reset_n) begin
      gate_meta <= 1'b0;
      gate_sync <= 1'b0;
      count     <= '0;
      gray      <= '0;
    end else begin
      gate_meta <= gate;
      gate_sync <= gate_meta;
      if (gate_sync && !(&count)) begin
        count <= count_next;
        gray  <= count_next ^ (count_next >> 1);
      end
    end
  end

endmodule

// ======================================================================
// Clock domain and sequencer
// ======================================================================

module ttd_counter (
  input  logic clk,
  input  logic rst_n,
  input  logic start,
  input  logic ring,
  output logic sdo,
  output logic frame,
  output logic busy
);

  // Sequence lengths
  // ARM_CYCLES must cover the two ring edges that release the ring-domain
  // reset at the slowest divided ring (125 MHz, 16 ns) before the gate opens.
  localparam int WORD_BITS     = 14;
  localparam int GATE_CYCLES   = 1024;
  localparam int CLEAR_CYCLES  = 4;
  localparam int ARM_CYCLES    = 4;
  localparam int SETTLE_CYCLES = 8;
  localparam int READ_TRIES    = 8;
  localparam int TIMER_BITS    = $clog2(GATE_CYCLES);

  typedef enum logic [2:0] {
    IDLE,
    CLEAR,
    ARM,
    GATE,
    SETTLE,
    READ,
    SHIFT
  } state_t;

  state_t                state;
  logic [TIMER_BITS-1:0] timer;
  logic                  reset_n;
  logic                  clear_ring;
  logic                  gate;
  logic                  ring_clear_n;
  logic [WORD_BITS-1:0]  ring_gray;
  logic [WORD_BITS-1:0]  gray_meta;
  logic [WORD_BITS-1:0]  gray_sync;
  logic [WORD_BITS-1:0]  previous_read;
  logic [WORD_BITS-1:0]  read_word;
  logic [WORD_BITS-1:0]  shift_word;
  logic                  step_done;

  function automatic logic [WORD_BITS-1:0] gray_to_binary(input logic [WORD_BITS-1:0] code);
    logic [WORD_BITS-1:0] value;
    value[WORD_BITS-1] = code[WORD_BITS-1];
    for (int i = WORD_BITS - 2; i >= 0; i--)
      value[i] = value[i+1] ^ code[i];
    return value;
  endfunction

  ttd_reset_sync clk_reset (
    .clk     (clk),
    .clear_n (rst_n),
    .reset_n (reset_n)
  );

  // Ring domain clear
  // The raw rst_n is used here so that the ring domain is cleared even
  // while clk is stopped. Both terms only assert the clear, and the
  // release is resynchronised to ring.
  assign ring_clear_n = rst_n & ~clear_ring;

  ttd_counter_ring #(
    .WIDTH (WORD_BITS)
  ) ring_domain (
    .ring    (ring),
    .clear_n (ring_clear_n),
    .gate    (gate),
    .gray    (ring_gray)
  );

  // Gray count synchroniser
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= ring_gray;
      gray_sync <= gray_meta;
    end
  end

  assign read_word = gray_to_binary(gray_sync);

  // Step lengths
  function automatic logic [TIMER_BITS-1:0] step_last(input state_t step);
    case (step)
      CLEAR:   return TIMER_BITS'(CLEAR_CYCLES - 1);
      ARM:     return TIMER_BITS'(ARM_CYCLES - 1);
      GATE:    return TIMER_BITS'(GATE_CYCLES - 1);
      SETTLE:  return TIMER_BITS'(SETTLE_CYCLES - 1);
      READ:    return TIMER_BITS'(READ_TRIES - 1);
      default: return TIMER_BITS'(WORD_BITS - 1);
    endcase
  endfunction

  assign step_done = timer == step_last(state)
                     || (state == READ && gray_sync == previous_read);

  // Sequencer
  // A start is sampled only in IDLE, so a start while busy is dropped and
  // a start held high repeats the measurement after each frame. Reads that
  // still disagree after READ_TRIES cycles are accepted as they stand, so
  // that a ring which never settles still ends in a frame.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state         <= IDLE;
      timer         <= '0;
      clear_ring    <= 1'b0;
      gate          <= 1'b0;
      previous_read <= '0;
      shift_word    <= '0;
      sdo           <= 1'b0;
      frame         <= 1'b0;
      busy          <= 1'b0;
    end else begin
      if (state != IDLE)
        timer <= step_done ? '0 : timer + 1'b1;

      case (state)
        IDLE: begin
          if (start) begin
            state      <= CLEAR;
            timer      <= '0;
            clear_ring <= 1'b1;
            busy       <= 1'b1;
          end
        end

        CLEAR: begin
          if (step_done) begin
            state      <= ARM;
            clear_ring <= 1'b0;
          end
        end

        ARM: begin
          if (step_done) begin
            state <= GATE;
            gate  <= 1'b1;
          end
        end

        GATE: begin
          if (step_done) begin
            state <= SETTLE;
            gate  <= 1'b0;
          end
        end

        SETTLE: begin
          if (step_done) begin
            state         <= READ;
            previous_read <= gray_sync;
          end
        end

        READ: begin
          if (step_done) begin
            state      <= SHIFT;
            shift_word <= read_word << 1;
            sdo        <= read_word[WORD_BITS-1];
            frame      <= 1'b1;
          end else begin
            previous_read <= gray_sync;
          end
        end

        SHIFT: begin
          if (step_done) begin
            state <= IDLE;
            sdo   <= 1'b0;
            frame <= 1'b0;
            busy  <= 1'b0;
          end else begin
            sdo        <= shift_word[WORD_BITS-1];
            shift_word <= shift_word << 1;
          end
        end

        default: begin
          state <= IDLE;
        end
      endcase
    end
  end

endmodule
