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

// shares of each ladder's reading that follow its own sum-to-dump conductance and the idle
// ladder's (per unit), and the idle code at which the readings were taken
parameter real la_sum_dump = 0;
parameter real lb_sum_dump = 0;
parameter real la_beside = 0;
parameter real lb_beside = 0;
parameter integer idle_code = 31 from [0:63];

// move of each ladder's reading with each bit of the idle ladder, in units of I_REF
parameter real la_beside_bit0 = 0;
parameter real la_beside_bit1 = 0;
parameter real la_beside_bit2 = 0;
parameter real la_beside_bit3 = 0;
parameter real la_beside_bit4 = 0;
parameter real la_beside_bit5 = 0;
parameter real lb_beside_bit0 = 0;
parameter real lb_beside_bit1 = 0;
parameter real lb_beside_bit2 = 0;
parameter real lb_beside_bit3 = 0;
parameter real lb_beside_bit4 = 0;
parameter real lb_beside_bit5 = 0;

real half, scale, powered, alpha, beta, qa, qb, qidle, ia, ib, high;
real sa0, sa1, sa2, sa3, sa4, sa5, sb0, sb1, sb2, sb3, sb4, sb5;

analog function real level;
  input v, threshold, width;
  real v, threshold, width;
  level = 0.5 * (1 + tanh((v - threshold) / width));
endfunction

// Conductance from an R-2R ladder's sum line to its dump line in units, feed open, from its bits
// (bit 0 next to the termination). Each node's Thevenin equivalent is built up from the
// termination, then the node voltages come back down from the open top.
analog function real sum_dump;
  input b0, b1, b2, b3, b4, b5;
  real b0, b1, b2, b3, b4, b5;
  real y0, y1, y2, y3, y4, y5, e0, e1, e2, e3, e4, e5, v0, v1, v2, v3, v4, v5;
  begin
    y0 = 1;
    e0 = 0.5 + 0.5 * b0;
    y1 = y0 / (1 + y0) + 0.5;
    e1 = (y0 / (1 + y0) * e0 + 0.5 * b1) / y1;
    y2 = y1 / (1 + y1) + 0.5;
    e2 = (y1 / (1 + y1) * e1 + 0.5 * b2) / y2;
    y3 = y2 / (1 + y2) + 0.5;
    e3 = (y2 / (1 + y2) * e2 + 0.5 * b3) / y3;
    y4 = y3 / (1 + y3) + 0.5;
    e4 = (y3 / (1 + y3) * e3 + 0.5 * b4) / y4;
    y5 = y4 / (1 + y4) + 0.5;
    e5 = (y4 / (1 + y4) * e4 + 0.5 * b5) / y5;

    v5 = e5;
    v4 = (y4 * e4 + v5) / (y4 + 1);
    v3 = (y3 * e3 + v4) / (y3 + 1);
    v2 = (y2 * e2 + v3) / (y2 + 1);
    v1 = (y1 * e1 + v2) / (y1 + 1);
    v0 = (y0 * e0 + v1) / (y0 + 1);
    sum_dump = 0.5 * (b0 * (1 - v0) + b1 * (1 - v1) + b2 * (1 - v2) + b3 * (1 - v3) + b4 * (1 - v4)
                      + b5 * (1 - v5) + (1 - v0));
  end
endfunction

analog begin
  // codes, power-down and the reference
  half = 0.5 * V(vdd, vss);
  powered = 1 - level(V(pd, vss), half, logic_width);
  sa0 = level(V(a0, vss), half, logic_width);
  sa1 = level(V(a1, vss), half, logic_width);
  sa2 = level(V(a2, vss), half, logic_width);
  sa3 = level(V(a3, vss), half, logic_width);
  sa4 = level(V(a4, vss), half, logic_width);
  sa5 = level(V(a5, vss), half, logic_width);
  sb0 = level(V(b0, vss), half, logic_width);
  sb1 = level(V(b1, vss), half, logic_width);
  sb2 = level(V(b2, vss), half, logic_width);
  sb3 = level(V(b3, vss), half, logic_width);
  sb4 = level(V(b4, vss), half, logic_width);
  sb5 = level(V(b5, vss), half, logic_width);

  // Each ladder reading carries both ladders' sum-to-dump current and the idle ladder's bits. The
  // readings were taken beside an idle ladder at idle_code, so that ladder enters as its move from there.
  qa = sum_dump(sa0, sa1, sa2, sa3, sa4, sa5);
  qb = sum_dump(sb0, sb1, sb2, sb3, sb4, sb5);
  qidle = sum_dump(idle_code & 1, idle_code >> 1 & 1, idle_code >> 2 & 1, idle_code >> 3 & 1,
                   idle_code >> 4 & 1, idle_code >> 5 & 1);
  alpha = la_zero + la_bit0 * sa0 + la_bit1 * sa1 + la_bit2 * sa2 + la_bit3 * sa3 + la_bit4 * sa4 + la_bit5 * sa5
        + la_sum_dump * qa + la_beside * (qb - qidle)
        + la_beside_bit0 * (sb0 - (idle_code & 1)) + la_beside_bit1 * (sb1 - (idle_code >> 1 & 1))
        + la_beside_bit2 * (sb2 - (idle_code >> 2 & 1)) + la_beside_bit3 * (sb3 - (idle_code >> 3 & 1))
        + la_beside_bit4 * (sb4 - (idle_code >> 4 & 1)) + la_beside_bit5 * (sb5 - (idle_code >> 5 & 1));
  beta = lb_zero + lb_bit0 * sb0 + lb_bit1 * sb1 + lb_bit2 * sb2 + lb_bit3 * sb3 + lb_bit4 * sb4 + lb_bit5 * sb5
       + lb_sum_dump * qb + lb_beside * (qa - qidle)
       + lb_beside_bit0 * (sa0 - (idle_code & 1)) + lb_beside_bit1 * (sa1 - (idle_code >> 1 & 1))
       + lb_beside_bit2 * (sa2 - (idle_code >> 2 & 1)) + lb_beside_bit3 * (sa3 - (idle_code >> 3 & 1))
       + lb_beside_bit4 * (sa4 - (idle_code >> 4 & 1)) + lb_beside_bit5 * (sa5 - (idle_code >> 5 & 1));

  // reference current into the pin scales both ladders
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
