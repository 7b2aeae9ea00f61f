`include "constants.vams"
`include "disciplines.vams"

// OpenVAF takes no array parameters, so every table row is nine scalars: the tank at
// tuning voltages vtune_first + k * vtune_step, k = 0 to 8, for one band and one amplitude.
`define ROW(name) parameter real name = 1e-12 from (0:inf)
`define LOSS(name) parameter real name = 0.0

module mbaro_vco(VDD, VSS, VTUNE, BAND0, BAND1, CODE0, CODE1, CODE2, EN, VB, VREF,
                 DET, DREF, FLAG, TANKP, TANKN);
inout VDD, VSS, VTUNE, BAND0, BAND1, CODE0, CODE1, CODE2, EN, VB, VREF;
inout DET, DREF, FLAG, TANKP, TANKN;
electrical VDD, VSS, VTUNE, BAND0, BAND1, CODE0, CODE1, CODE2, EN, VB, VREF;
electrical DET, DREF, FLAG, TANKP, TANKN;

branch (TANKP, VDD) coil_p;
branch (VDD, TANKN) coil_n;
branch (TANKP, TANKN) tank;

// TANK COIL
parameter real l_half = 0.6667e-9 from (0:inf);   // each half, H
parameter real k_coil = 0.5 from [0:1);
parameter real r_half = 1.2566 from [0:inf);      // each half, ohm

// TAIL CURRENT AND PAIR TRANSCONDUCTANCE AT EACH CODE
parameter real i_tail_0 = 3.5e-3, i_tail_1 = 3.5e-3, i_tail_2 = 3.5e-3, i_tail_3 = 3.5e-3;
parameter real i_tail_4 = 3.5e-3, i_tail_5 = 3.5e-3, i_tail_6 = 3.5e-3, i_tail_7 = 3.5e-3;
parameter real gm_0 = 30e-3, gm_1 = 30e-3, gm_2 = 30e-3, gm_3 = 30e-3;
parameter real gm_4 = 30e-3, gm_5 = 30e-3, gm_6 = 30e-3, gm_7 = 30e-3;

// TANK TABLE AXES
parameter real vtune_first = 0.2;
parameter real vtune_step = 0.15 from (0:inf);
parameter real a_low = 0.55 from (0:inf);          // differential peak, V
parameter real a_high = 1.1 from (0:inf);

// TANK CAPACITANCE, F, DIFFERENTIAL
`ROW(c_b0_lo_0); `ROW(c_b0_lo_1); `ROW(c_b0_lo_2); `ROW(c_b0_lo_3); `ROW(c_b0_lo_4);
`ROW(c_b0_lo_5); `ROW(c_b0_lo_6); `ROW(c_b0_lo_7); `ROW(c_b0_lo_8);
`ROW(c_b0_hi_0); `ROW(c_b0_hi_1); `ROW(c_b0_hi_2); `ROW(c_b0_hi_3); `ROW(c_b0_hi_4);
`ROW(c_b0_hi_5); `ROW(c_b0_hi_6); `ROW(c_b0_hi_7); `ROW(c_b0_hi_8);
`ROW(c_b1_lo_0); `ROW(c_b1_lo_1); `ROW(c_b1_lo_2); `ROW(c_b1_lo_3); `ROW(c_b1_lo_4);
`ROW(c_b1_lo_5); `ROW(c_b1_lo_6); `ROW(c_b1_lo_7); `ROW(c_b1_lo_8);
`ROW(c_b1_hi_0); `ROW(c_b1_hi_1); `ROW(c_b1_hi_2); `ROW(c_b1_hi_3); `ROW(c_b1_hi_4);
`ROW(c_b1_hi_5); `ROW(c_b1_hi_6); `ROW(c_b1_hi_7); `ROW(c_b1_hi_8);
`ROW(c_b2_lo_0); `ROW(c_b2_lo_1); `ROW(c_b2_lo_2); `ROW(c_b2_lo_3); `ROW(c_b2_lo_4);
`ROW(c_b2_lo_5); `ROW(c_b2_lo_6); `ROW(c_b2_lo_7); `ROW(c_b2_lo_8);
`ROW(c_b2_hi_0); `ROW(c_b2_hi_1); `ROW(c_b2_hi_2); `ROW(c_b2_hi_3); `ROW(c_b2_hi_4);
`ROW(c_b2_hi_5); `ROW(c_b2_hi_6); `ROW(c_b2_hi_7); `ROW(c_b2_hi_8);
`ROW(c_b3_lo_0); `ROW(c_b3_lo_1); `ROW(c_b3_lo_2); `ROW(c_b3_lo_3); `ROW(c_b3_lo_4);
`ROW(c_b3_lo_5); `ROW(c_b3_lo_6); `ROW(c_b3_lo_7); `ROW(c_b3_lo_8);
`ROW(c_b3_hi_0); `ROW(c_b3_hi_1); `ROW(c_b3_hi_2); `ROW(c_b3_hi_3); `ROW(c_b3_hi_4);
`ROW(c_b3_hi_5); `ROW(c_b3_hi_6); `ROW(c_b3_hi_7); `ROW(c_b3_hi_8);

// TANK LOSS, S, DIFFERENTIAL
`LOSS(g_b0_lo_0); `LOSS(g_b0_lo_1); `LOSS(g_b0_lo_2); `LOSS(g_b0_lo_3); `LOSS(g_b0_lo_4);
`LOSS(g_b0_lo_5); `LOSS(g_b0_lo_6); `LOSS(g_b0_lo_7); `LOSS(g_b0_lo_8);
`LOSS(g_b0_hi_0); `LOSS(g_b0_hi_1); `LOSS(g_b0_hi_2); `LOSS(g_b0_hi_3); `LOSS(g_b0_hi_4);
`LOSS(g_b0_hi_5); `LOSS(g_b0_hi_6); `LOSS(g_b0_hi_7); `LOSS(g_b0_hi_8);
`LOSS(g_b1_lo_0); `LOSS(g_b1_lo_1); `LOSS(g_b1_lo_2); `LOSS(g_b1_lo_3); `LOSS(g_b1_lo_4);
`LOSS(g_b1_lo_5); `LOSS(g_b1_lo_6); `LOSS(g_b1_lo_7); `LOSS(g_b1_lo_8);
`LOSS(g_b1_hi_0); `LOSS(g_b1_hi_1); `LOSS(g_b1_hi_2); `LOSS(g_b1_hi_3); `LOSS(g_b1_hi_4);
`LOSS(g_b1_hi_5); `LOSS(g_b1_hi_6); `LOSS(g_b1_hi_7); `LOSS(g_b1_hi_8);
`LOSS(g_b2_lo_0); `LOSS(g_b2_lo_1); `LOSS(g_b2_lo_2); `LOSS(g_b2_lo_3); `LOSS(g_b2_lo_4);
`LOSS(g_b2_lo_5); `LOSS(g_b2_lo_6); `LOSS(g_b2_lo_7); `LOSS(g_b2_lo_8);
`LOSS(g_b2_hi_0); `LOSS(g_b2_hi_1); `LOSS(g_b2_hi_2); `LOSS(g_b2_hi_3); `LOSS(g_b2_hi_4);
`LOSS(g_b2_hi_5); `LOSS(g_b2_hi_6); `LOSS(g_b2_hi_7); `LOSS(g_b2_hi_8);
`LOSS(g_b3_lo_0); `LOSS(g_b3_lo_1); `LOSS(g_b3_lo_2); `LOSS(g_b3_lo_3); `LOSS(g_b3_lo_4);
`LOSS(g_b3_lo_5); `LOSS(g_b3_lo_6); `LOSS(g_b3_lo_7); `LOSS(g_b3_lo_8);
`LOSS(g_b3_hi_0); `LOSS(g_b3_hi_1); `LOSS(g_b3_hi_2); `LOSS(g_b3_hi_3); `LOSS(g_b3_hi_4);
`LOSS(g_b3_hi_5); `LOSS(g_b3_hi_6); `LOSS(g_b3_hi_7); `LOSS(g_b3_hi_8);

// DETECTOR AND FLAG
// DET - DREF = det_gain * A / 2 + det_offset + det_curve * (A - a_low) * (A - a_high)
parameter real det_gain = 1.0;
parameter real det_offset = 0.0;
parameter real det_curve = 0.0;
parameter real dref_drop = 0.47;                   // VB - DREF, V
parameter real flag_offset = 0.0;                  // trip at DET - DREF = VREF - VB + flag_offset
parameter real flag_width = 2e-3 from (0:inf);
parameter real logic_width = 0.05 from (0:inf);

// Keys' cubic convolution kernel, exact for quadratics
analog function real kernel;
  input x;
  real x, s;
  begin
    s = abs(x);
    if (s < 1)
      kernel = (1.5 * s - 2.5) * s * s + 1;
    else if (s < 2)
      kernel = ((-0.5 * s + 2.5) * s - 4) * s + 2;
    else
      kernel = 0;
  end
endfunction

// One row at grid position x (0 to 8), with ghost points beyond both ends
analog function real row;
  input x, y0, y1, y2, y3, y4, y5, y6, y7, y8;
  real x, y0, y1, y2, y3, y4, y5, y6, y7, y8;
  begin
    row = (3 * y0 - 3 * y1 + y2) * kernel(x + 1)
      + y0 * kernel(x) + y1 * kernel(x - 1) + y2 * kernel(x - 2) + y3 * kernel(x - 3)
      + y4 * kernel(x - 4) + y5 * kernel(x - 5) + y6 * kernel(x - 6) + y7 * kernel(x - 7)
      + y8 * kernel(x - 8) + (3 * y8 - 3 * y7 + y6) * kernel(x - 9);
  end
endfunction

analog function real bit;
  input v, half, width;
  real v, half, width;
  bit = 0.5 * (1 + tanh((v - half) / width));
endfunction

real supply, x, b0, b1, c0, c1, c2, enable;
real w00, w01, w10, w11;
real c_lo, c_hi, g_lo, g_hi, c_mid, l_coil, amplitude, weight, cap, loss;
real i_code, gm_code, i_on, gm_on, detector;

analog begin
  supply = V(VDD, VSS);

  // LOGIC INPUTS
  b0 = bit(V(BAND0, VSS), supply / 2, logic_width);
  b1 = bit(V(BAND1, VSS), supply / 2, logic_width);
  c0 = bit(V(CODE0, VSS), supply / 2, logic_width);
  c1 = bit(V(CODE1, VSS), supply / 2, logic_width);
  c2 = bit(V(CODE2, VSS), supply / 2, logic_width);
  enable = bit(V(EN, VSS), supply / 2, logic_width);

  // TAIL CURRENT AND GM, MULTILINEAR IN THE CODE BITS
  i_code = (1 - c2) * ((1 - c1) * ((1 - c0) * i_tail_0 + c0 * i_tail_1)
                       + c1 * ((1 - c0) * i_tail_2 + c0 * i_tail_3))
         + c2 * ((1 - c1) * ((1 - c0) * i_tail_4 + c0 * i_tail_5)
                 + c1 * ((1 - c0) * i_tail_6 + c0 * i_tail_7));
  gm_code = (1 - c2) * ((1 - c1) * ((1 - c0) * gm_0 + c0 * gm_1)
                        + c1 * ((1 - c0) * gm_2 + c0 * gm_3))
          + c2 * ((1 - c1) * ((1 - c0) * gm_4 + c0 * gm_5)
                  + c1 * ((1 - c0) * gm_6 + c0 * gm_7));
  i_on = enable * i_code + 1e-12;
  gm_on = enable * gm_code;

  // TANK TABLE AT THIS VTUNE AND BAND
  x = (V(VTUNE, VSS) - vtune_first) / vtune_step;
  w00 = (1 - b1) * (1 - b0);
  w01 = (1 - b1) * b0;
  w10 = b1 * (1 - b0);
  w11 = b1 * b0;
  c_lo = w00 * row(x, c_b0_lo_0, c_b0_lo_1, c_b0_lo_2, c_b0_lo_3, c_b0_lo_4, c_b0_lo_5, c_b0_lo_6, c_b0_lo_7, c_b0_lo_8)
       + w01 * row(x, c_b1_lo_0, c_b1_lo_1, c_b1_lo_2, c_b1_lo_3, c_b1_lo_4, c_b1_lo_5, c_b1_lo_6, c_b1_lo_7, c_b1_lo_8)
       + w10 * row(x, c_b2_lo_0, c_b2_lo_1, c_b2_lo_2, c_b2_lo_3, c_b2_lo_4, c_b2_lo_5, c_b2_lo_6, c_b2_lo_7, c_b2_lo_8)
       + w11 * row(x, c_b3_lo_0, c_b3_lo_1, c_b3_lo_2, c_b3_lo_3, c_b3_lo_4, c_b3_lo_5, c_b3_lo_6, c_b3_lo_7, c_b3_lo_8);
  c_hi = w00 * row(x, c_b0_hi_0, c_b0_hi_1, c_b0_hi_2, c_b0_hi_3, c_b0_hi_4, c_b0_hi_5, c_b0_hi_6, c_b0_hi_7, c_b0_hi_8)
       + w01 * row(x, c_b1_hi_0, c_b1_hi_1, c_b1_hi_2, c_b1_hi_3, c_b1_hi_4, c_b1_hi_5, c_b1_hi_6, c_b1_hi_7, c_b1_hi_8)
       + w10 * row(x, c_b2_hi_0, c_b2_hi_1, c_b2_hi_2, c_b2_hi_3, c_b2_hi_4, c_b2_hi_5, c_b2_hi_6, c_b2_hi_7, c_b2_hi_8)
       + w11 * row(x, c_b3_hi_0, c_b3_hi_1, c_b3_hi_2, c_b3_hi_3, c_b3_hi_4, c_b3_hi_5, c_b3_hi_6, c_b3_hi_7, c_b3_hi_8);
  g_lo = w00 * row(x, g_b0_lo_0, g_b0_lo_1, g_b0_lo_2, g_b0_lo_3, g_b0_lo_4, g_b0_lo_5, g_b0_lo_6, g_b0_lo_7, g_b0_lo_8)
       + w01 * row(x, g_b1_lo_0, g_b1_lo_1, g_b1_lo_2, g_b1_lo_3, g_b1_lo_4, g_b1_lo_5, g_b1_lo_6, g_b1_lo_7, g_b1_lo_8)
       + w10 * row(x, g_b2_lo_0, g_b2_lo_1, g_b2_lo_2, g_b2_lo_3, g_b2_lo_4, g_b2_lo_5, g_b2_lo_6, g_b2_lo_7, g_b2_lo_8)
       + w11 * row(x, g_b3_lo_0, g_b3_lo_1, g_b3_lo_2, g_b3_lo_3, g_b3_lo_4, g_b3_lo_5, g_b3_lo_6, g_b3_lo_7, g_b3_lo_8);
  g_hi = w00 * row(x, g_b0_hi_0, g_b0_hi_1, g_b0_hi_2, g_b0_hi_3, g_b0_hi_4, g_b0_hi_5, g_b0_hi_6, g_b0_hi_7, g_b0_hi_8)
       + w01 * row(x, g_b1_hi_0, g_b1_hi_1, g_b1_hi_2, g_b1_hi_3, g_b1_hi_4, g_b1_hi_5, g_b1_hi_6, g_b1_hi_7, g_b1_hi_8)
       + w10 * row(x, g_b2_hi_0, g_b2_hi_1, g_b2_hi_2, g_b2_hi_3, g_b2_hi_4, g_b2_hi_5, g_b2_hi_6, g_b2_hi_7, g_b2_hi_8)
       + w11 * row(x, g_b3_hi_0, g_b3_hi_1, g_b3_hi_2, g_b3_hi_3, g_b3_hi_4, g_b3_hi_5, g_b3_hi_6, g_b3_hi_7, g_b3_hi_8);

  // AMPLITUDE
  // The energy amplitude takes the mean of the two capacitance rows, because C itself
  // depends on the amplitude. The error is the small spread of C over amplitude.
  l_coil = 2 * l_half * (1 + k_coil);
  c_mid = 0.5 * (c_lo + c_hi);
  amplitude = sqrt(V(tank) * V(tank) + l_coil / c_mid * pow(0.5 * (I(coil_p) + I(coil_n)), 2) + 1e-12);
  weight = min(max((amplitude - a_low) / (a_high - a_low), -0.25), 1.25);
  cap = c_lo + weight * (c_hi - c_lo);
  loss = g_lo + weight * (g_hi - g_lo);

  // TANK
  V(coil_p) <+ r_half * I(coil_p) + ddt(l_half * I(coil_p) + k_coil * l_half * I(coil_n));
  V(coil_n) <+ r_half * I(coil_n) + ddt(l_half * I(coil_n) + k_coil * l_half * I(coil_p));
  I(tank) <+ ddt(cap * V(tank)) + loss * V(tank);

  // CROSS-COUPLED PAIR
  I(tank) <+ -0.5 * i_on * tanh(gm_on * V(tank) / i_on);

  // DETECTOR AND FLAG
  detector = det_gain * amplitude / 2 + det_offset + det_curve * (amplitude - a_low) * (amplitude - a_high);
  V(DREF, VSS) <+ V(VB, VSS) - dref_drop;
  V(DET, DREF) <+ detector;
  V(FLAG, VSS) <+ supply * bit(detector, V(VREF, VB) + flag_offset, flag_width);
end

endmodule
