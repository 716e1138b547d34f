// descant-trip: behavioural model of trip_top, continuous time only
`include "constants.vams"
`include "disciplines.vams"

module trip_model(vdd, vss, iref, in, pd, a5, a4, a3, a2, a1, a0, b5, b4, b3, b2, b1, b0, out);
inout vdd, vss, iref, in, pd, a5, a4, a3, a2, a1, a0, b5, b4, b3, b2, b1, b0, out;
electrical vdd, vss, iref, in, pd, a5, a4, a3, a2, a1, a0, b5, b4, b3, b2, b1, b0, out;
electrical n2, loop, decision, state;

// reference pin and logic inputs
parameter real r_ref = 500e3 from (0:inf);
parameter real i_ref = 1e-6 from (0:inf);
parameter real logic_width = 0.02 from (0:inf);

// V'_BIAS and A1 with M1 and C_f
parameter real vbuf = 0.3;
parameter real a1_offset = 0;
parameter real a1_gain = 1e4 from (1:inf);
parameter real a1_gbw = 30e6 from (0:inf);
parameter real g1 = 15e-6 from (0:inf);
parameter real c_f = 1.15e-12 from [0:inf);

// A2
parameter real a2_offset = 0;
parameter real a2_tau = 50e-9 from (0:inf);
parameter real a2_width = 10e-6 from (0:inf);

// ladder currents in units of I_REF: offset and bit weights
parameter real la_zero = 0.015625;
parameter real la_bit0 = 0.015625;
parameter real la_bit1 = 0.03125;
parameter real la_bit2 = 0.0625;
parameter real la_bit3 = 0.125;
parameter real la_bit4 = 0.25;
parameter real la_bit5 = 0.5;
parameter real lb_zero = 0.015625;
parameter real lb_bit0 = 0.015625;
parameter real lb_bit1 = 0.03125;
parameter real lb_bit2 = 0.0625;
parameter real lb_bit3 = 0.125;
parameter real lb_bit4 = 0.25;
parameter real lb_bit5 = 0.5;

real half, scale, powered, alpha, beta, ia, ib, high;

analog function real level;
  input v, threshold, width;
  real v, threshold, width;
  level = 0.5 * (1 + tanh((v - threshold) / width));
endfunction

analog begin
  // codes, power-down and the reference
  half = 0.5 * V(vdd, vss);
  powered = 1 - level(V(pd, vss), half, logic_width);
  alpha = la_zero + la_bit0 * level(V(a0, vss), half, logic_width) + la_bit1 * level(V(a1, vss), half, logic_width)
        + la_bit2 * level(V(a2, vss), half, logic_width) + la_bit3 * level(V(a3, vss), half, logic_width)
        + la_bit4 * level(V(a4, vss), half, logic_width) + la_bit5 * level(V(a5, vss), half, logic_width);
  beta = lb_zero + lb_bit0 * level(V(b0, vss), half, logic_width) + lb_bit1 * level(V(b1, vss), half, logic_width)
       + lb_bit2 * level(V(b2, vss), half, logic_width) + lb_bit3 * level(V(b3, vss), half, logic_width)
       + lb_bit4 * level(V(b4, vss), half, logic_width) + lb_bit5 * level(V(b5, vss), half, logic_width);
  I(iref, vss) <+ V(iref, vss) / r_ref;
  scale = V(iref, vss) / (r_ref * i_ref);
  ia = alpha * i_ref * scale;
  ib = beta * i_ref * scale;

  // A1 drives N2 so that N1 sits at vbuf plus its offset
  I(loop) <+ V(loop) - a1_gain * (vbuf + a1_offset - V(in, vss));
  I(loop) <+ ddt(a1_gain / (`M_TWO_PI * a1_gbw) * V(loop));
  V(n2, vss) <+ vbuf + V(loop);

  // M1 and C_f between N2 and N1
  I(n2, in) <+ g1 * V(n2, in) + ddt(c_f * V(n2, in));

  // ladder A sinks alpha I_REF while the state is low, ladder B sources beta I_REF while it is high
  high = V(state);
  I(in, vss) <+ (1 - high) * ia - high * ib;

  // A2 decides high when N2 - N1 falls below its offset, after its own delay
  I(decision) <+ V(decision) - (a2_offset - V(n2, in));
  I(decision) <+ ddt(a2_tau * V(decision));

  // power-down holds the state low
  I(state) <+ V(state) - powered * level(V(decision), 0, a2_width);

  V(out, vss) <+ V(vdd, vss) * high;
end
endmodule
