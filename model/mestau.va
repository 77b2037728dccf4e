// ----------------------------------------------------------------------
// mestau.va  Behavioural blocks of the true-time delay
// ----------------------------------------------------------------------
// Each signal inside the model is one differential voltage on a node
// referred to ground, and each block a gain times second-order factors
//
//   (1 + s zero_sum + s^2 zero_product) / (1 + s pole_sum + s^2 pole_product)
//
// The factors are written as ddt state equations, because OpenVAF
// compiles laplace_nd with the wrong phase (an all-pass of 20 ps gave
// 10 ps in AC and transient). The state v is T times the derivative of
// w, with T a fixed 10 ps so that both stay near the signal level.

`include "disciplines.vams"

`define TIME_SCALE 10e-12
`define STATE_CONDUCTANCE 1e-3

// second-order factor from x to y, states w and v
`define FACTOR(x, y, w, v, zero_sum, zero_product, pole_sum, pole_product) \
    I(w) <+ `STATE_CONDUCTANCE * (pole_product / `TIME_SCALE * ddt(V(v)) + pole_sum / `TIME_SCALE * V(v) + V(w) - (x)); \
    I(v) <+ `STATE_CONDUCTANCE * (V(v) - `TIME_SCALE * ddt(V(w))); \
    if (pole_product > 0) \
        y = V(w) + zero_sum / `TIME_SCALE * V(v) + zero_product / pole_product * ((x) - V(w) - pole_sum / `TIME_SCALE * V(v)); \
    else \
        y = V(w) + zero_sum / `TIME_SCALE * V(v);

// logic level of a pin against the supply
`define LEVEL(pin) (0.5 * (1.0 + tanh((V(pin) - 0.5 * V(vdd, vss)) / logic_width)))


// ----------------------------------------------------------------------
// Input stage and tap 0
// ----------------------------------------------------------------------
// The pins carry the measured termination, split about ground. tap0 is
// the input stage's tap with every throw off, plus the injector's
// voltage in test mode.

module ttd_input_model(inp, inn, inject, tap0);
    inout inp, inn, inject, tap0;
    electrical inp, inn, inject, tap0;
    electrical w1, v1, w2, v2;

    parameter real resistance  = 100.0 from (0:inf);
    parameter real capacitance = 0.0 from [0:inf);
    parameter real gain        = 0.5;
    parameter real zero_sum_a     = 0.0;
    parameter real zero_product_a = 0.0;
    parameter real pole_sum_a     = 0.0 from [0:inf);
    parameter real pole_product_a = 0.0 from [0:inf);
    parameter real zero_sum_b     = 0.0;
    parameter real zero_product_b = 0.0;
    parameter real pole_sum_b     = 0.0 from [0:inf);
    parameter real pole_product_b = 0.0 from [0:inf);

    real first, second;

    analog begin
        I(inp) <+ 2.0 * V(inp) / resistance;
        I(inn) <+ 2.0 * V(inn) / resistance;
        I(inp, inn) <+ capacitance * ddt(V(inp, inn));

        `FACTOR(V(inp, inn), first, w1, v1, zero_sum_a, zero_product_a, pole_sum_a, pole_product_a)
        `FACTOR(first, second, w2, v2, zero_sum_b, zero_product_b, pole_sum_b, pole_product_b)
        V(tap0) <+ gain * second + V(inject);
    end
endmodule


// ----------------------------------------------------------------------
// All-pass cell with its equaliser
// ----------------------------------------------------------------------

module ttd_cell_model(tap_in, tap_out);
    inout tap_in, tap_out;
    electrical tap_in, tap_out;
    electrical w1, v1, w2, v2;

    parameter real gain = 1.0;
    parameter real zero_sum_a     = 0.0;
    parameter real zero_product_a = 0.0;
    parameter real pole_sum_a     = 0.0 from [0:inf);
    parameter real pole_product_a = 0.0 from [0:inf);
    parameter real zero_sum_b     = 0.0;
    parameter real zero_product_b = 0.0;
    parameter real pole_sum_b     = 0.0 from [0:inf);
    parameter real pole_product_b = 0.0 from [0:inf);

    real first, second;

    analog begin
        `FACTOR(V(tap_in), first, w1, v1, zero_sum_a, zero_product_a, pole_sum_a, pole_product_a)
        `FACTOR(first, second, w2, v2, zero_sum_b, zero_product_b, pole_sum_b, pole_product_b)
        V(tap_out) <+ gain * second;
    end
endmodule


// ----------------------------------------------------------------------
// Throw and shared line
// ----------------------------------------------------------------------
// Each throw adds its current to the line, which closes through a
// 1 kohm sum, so the line holds the selected throw's section of its tap.
// The section includes the extra load that the throw puts on its own tap.

module ttd_throw_model(tap, line, state0, state1, vdd, vss);
    inout tap, line, state0, state1, vdd, vss;
    electrical tap, line, state0, state1, vdd, vss;
    electrical w1, v1, w2, v2;

    parameter integer position = 0 from [0:3];
    parameter real logic_width = 0.02 from (0:inf);
    parameter real gain        = 1.0;
    parameter real zero_sum_a     = 0.0;
    parameter real zero_product_a = 0.0;
    parameter real pole_sum_a     = 0.0 from [0:inf);
    parameter real pole_product_a = 0.0 from [0:inf);
    parameter real zero_sum_b     = 0.0;
    parameter real zero_product_b = 0.0;
    parameter real pole_sum_b     = 0.0 from [0:inf);
    parameter real pole_product_b = 0.0 from [0:inf);

    real first, second, bit0, bit1, enable;

    analog begin
        bit0 = `LEVEL(state0);
        bit1 = `LEVEL(state1);
        enable = (position % 2 == 1 ? bit0 : 1.0 - bit0) * (position >= 2 ? bit1 : 1.0 - bit1);

        `FACTOR(V(tap), first, w1, v1, zero_sum_a, zero_product_a, pole_sum_a, pole_product_a)
        `FACTOR(first, second, w2, v2, zero_sum_b, zero_product_b, pole_sum_b, pole_product_b)
        I(line) <+ -enable * gain * second / 1e3;
    end
endmodule

module ttd_line_model(line);
    inout line;
    electrical line;

    analog I(line) <+ V(line) / 1e3;
endmodule


// ----------------------------------------------------------------------
// Output buffer
// ----------------------------------------------------------------------
// The pins are driven about the follower's output level, and the
// section holds the buffer's transfer into the 100 ohm load.

module ttd_buffer_model(line, outp, outn);
    inout line, outp, outn;
    electrical line, outp, outn;
    electrical w1, v1;

    parameter real gain         = 0.25;
    parameter real output_level = 0.45;
    parameter real zero_sum_a     = 0.0;
    parameter real zero_product_a = 0.0;
    parameter real pole_sum_a     = 0.0 from [0:inf);
    parameter real pole_product_a = 0.0 from [0:inf);

    real first;

    analog begin
        `FACTOR(V(line), first, w1, v1, zero_sum_a, zero_product_a, pole_sum_a, pole_product_a)
        V(outp) <+ output_level + 0.5 * gain * first;
        V(outn) <+ output_level - 0.5 * gain * first;
    end
endmodule


// ----------------------------------------------------------------------
// Loop stage
// ----------------------------------------------------------------------
// One instance a stage of the loop, each with its own fit: the limiter,
// the gain stages and the drive stage as degenerated pairs, then the
// injector pair with degeneration 1. The pair's current steers as a
// tanh of its input less the voltage on its source network, which is
// that current through the source resistor and MIM, so the peaking's
// lead fades as the pair saturates. Factors b and c are the load. The
// limiter is the first, with the input offset that starts the ring.

module ttd_stage_model(stage_in, stage_out);
    inout stage_in, stage_out;
    electrical stage_in, stage_out;
    electrical current, source, w2, v2, w3, v3;

    parameter real gain              = 1.0;
    parameter real swing             = 1.0 from (0:inf);
    parameter real offset            = 0.0;
    parameter real degeneration      = 1.0 from (0:inf);
    parameter real degeneration_time = 0.0 from [0:inf);
    parameter real zero_sum_b        = 0.0;
    parameter real zero_product_b    = 0.0;
    parameter real pole_sum_b        = 0.0 from [0:inf);
    parameter real pole_product_b    = 0.0 from [0:inf);
    parameter real zero_sum_c        = 0.0;
    parameter real zero_product_c    = 0.0;
    parameter real pole_sum_c        = 0.0 from [0:inf);
    parameter real pole_product_c    = 0.0 from [0:inf);

    real open_gain, second, third;

    analog begin
        // small-signal gain times (1 + s T) / (1 + s T / degeneration)
        open_gain = gain * degeneration;
        I(current) <+ `STATE_CONDUCTANCE * (V(current)
                       - swing * tanh(open_gain * (V(stage_in) + offset - V(source)) / swing));
        I(source) <+ `STATE_CONDUCTANCE * (V(source) + degeneration_time * ddt(V(source))
                      - (degeneration - 1.0) / open_gain * V(current));

        `FACTOR(V(current), second, w2, v2, zero_sum_b, zero_product_b, pole_sum_b, pole_product_b)
        `FACTOR(second, third, w3, v3, zero_sum_c, zero_product_c, pole_sum_c, pole_product_c)
        V(stage_out) <+ third;
    end
endmodule


// ----------------------------------------------------------------------
// Injector and ring buffer
// ----------------------------------------------------------------------
// With test low both are off. The injector inverts into tap 0, and the
// ring buffer swings down from vdd as the transistor buffer does.

module ttd_injector_model(drive, inject, ringp, ringn, test, vdd, vss);
    inout drive, inject, ringp, ringn, test, vdd, vss;
    electrical drive, inject, ringp, ringn, test, vdd, vss;

    parameter real logic_width = 0.02 from (0:inf);
    parameter real ring_swing  = 0.55 from (0:inf);
    parameter real steer_level = 5e-3 from (0:inf);

    real enable, steer;

    analog begin
        enable = `LEVEL(test);
        steer = tanh(V(drive) / steer_level);
        V(inject) <+ -enable * V(drive);
        V(ringp) <+ V(vdd) - 0.5 * enable * ring_swing * (1.0 - steer);
        V(ringn) <+ V(vdd) - 0.5 * enable * ring_swing * (1.0 + steer);
    end
endmodule
