`include "disciplines.vams"
`include "constants.vams"

module kauswitchamp(vdd, pout, eff, peak, von, slope, idc, vsw, psw, pfeed);
  inout vdd, pout, eff, peak, von, slope, idc, vsw, psw, pfeed;
  electrical vdd, pout, eff, peak, von, slope, idc, vsw, psw, pfeed;

  parameter real freq = 900e6 from (0:inf);

  // feed coil and its series loss
  parameter real lfeed = 5.25e-9 from (0:inf);
  parameter real rfeed = 0 from [0:inf);

  // whole shunt capacitance at the drain
  parameter real cshunt = 4.9e-12 from (0:inf);

  // series branch at the carrier, seen from the drain, and the share of its
  // power that reaches the 50 ohm load
  parameter real rload = 90 from (0:inf);
  parameter real xseries = 16;
  parameter real gain = 1 from (0:1];

  // switch, on-resistance at tref and vref
  parameter real duty = 0.3 from (0:1);
  parameter real ron = 0 from [0:inf);
  parameter real tref = 27 from (-273.15:inf);
  parameter real vref = 1.5 from (0:inf);
  parameter real ron_texp = 0;
  parameter real ron_vth = 0 from [0:inf);

  parameter integer points = 400 from [16:inf);

  // an ideal switch is taken as 0.1 mohm, which empties the shunt at turn-on
  // within femtoseconds, as a hard switch would
  localparam real ron_min = 1e-4;

  // exp(A t) of a 2x2 state matrix, from its eigenvalues
  analog function real propagator;
    input a11, a12, a21, a22, t;
    real a11, a12, a21, a22, t;
    output e11, e12, e21, e22;
    real e11, e12, e21, e22;
    real half, det, disc, spread, l1, l2, x1, x2, even, odd;
    begin
      half = 0.5 * (a11 + a22);
      det = a11 * a22 - a12 * a21;
      disc = half * half - det;
      if (disc < -1e-12 * (half * half + abs(det))) begin
        spread = sqrt(-disc);
        even = exp(half * t) * cos(spread * t);
        odd = exp(half * t) * sin(spread * t) / spread;
      end else if (disc > 1e-12 * (half * half + abs(det))) begin
        // the small root from the product, since the switch makes the two far apart
        spread = sqrt(disc);
        l2 = half - spread;
        l1 = det / l2;
        x1 = exp(l1 * t);
        x2 = exp(l2 * t);
        even = 0.5 * (x1 + x2);
        odd = (x1 - x2) / (l1 - l2);
      end else begin
        even = exp(half * t);
        odd = t * exp(half * t);
      end
      e11 = even + odd * (a11 - half);
      e12 = odd * a12;
      e21 = odd * a21;
      e22 = even + odd * (a22 - half);
      propagator = e11;
    end
  endfunction

  // drain state in one interval driven by push on the coil current and by
  // -(ja cos + jb sin) on the drain voltage: a constant part and a part at the carrier
  analog function real forced;
    input a11, a12, a21, a22, push, ja, jb, theta;
    real a11, a12, a21, a22, push, ja, jb, theta;
    output current;
    real current;
    real det, mr, mi, f1r, f1i, k1r, k1i, k2r, k2i, x1r, x1i, x2r, x2i;
    begin
      det = a11 * a22 - a12 * a21;

      // (jI - A) X = (-(ja - j jb), 0)
      mr = a11 * a22 - 1 - a12 * a21;
      mi = -(a11 + a22);
      f1r = -ja;
      f1i = jb;
      k1r = (-a22 * mr + mi) / (mr * mr + mi * mi);
      k1i = (mr + a22 * mi) / (mr * mr + mi * mi);
      k2r = a21 * mr / (mr * mr + mi * mi);
      k2i = -a21 * mi / (mr * mr + mi * mi);
      x1r = f1r * k1r - f1i * k1i;
      x1i = f1r * k1i + f1i * k1r;
      x2r = f1r * k2r - f1i * k2i;
      x2i = f1r * k2i + f1i * k2r;

      forced = a12 * push / det + x1r * cos(theta) - x1i * sin(theta);
      current = -a11 * push / det + x2r * cos(theta) - x2i * sin(theta);
    end
  endfunction

  // one period in steady state from turn-on, the switch gon for the duty d and
  // open after it, the branch current ia cos + ib sin; gives the fundamental of
  // the drain voltage (fc cos + fs sin), its peak, the drain and its slope per
  // radian at turn-on, and the mean currents
  analog function real period;
    input gon, wc, wl, rf, d, supply, ia, ib, n;
    real gon, wc, wl, rf, d, supply, ia, ib;
    integer n;
    output fs, vmax, v0, dv0, imean, i2mean, v2on;
    real fs, vmax, v0, dv0, imean, i2mean, v2on;
    real on11, on12, on21, on22, off11, off12, off21, off22, push, ja, jb, dv, di, unused;
    real ton, eon11, eon12, eon21, eon22, eoff11, eoff12, eoff21, eoff22;
    real m11, m12, m21, m22, r1, r2, p1, p2, q1, q2, s1, s2, mdet, x0v, x0i, x1v, x1i;
    real start, span, theta, weight, e11, e12, e21, e22, part_v, part_i, v, i, fc;
    integer interval, k;
    begin
      // state (v, i) per radian; the branch current enters scaled by 1/wc
      on11 = -gon / wc;
      on12 = 1 / wc;
      on21 = -1 / wl;
      on22 = -rf / wl;
      off11 = 0;
      off12 = 1 / wc;
      off21 = -1 / wl;
      off22 = -rf / wl;
      push = supply / wl;
      ja = ia / wc;
      jb = ib / wc;
      ton = 2 * `M_PI * d;

      // x(2 pi) = x(0) closes the period
      unused = propagator(on11, on12, on21, on22, ton, eon11, eon12, eon21, eon22);
      unused = propagator(off11, off12, off21, off22, 2 * `M_PI - ton, eoff11, eoff12, eoff21, eoff22);
      p1 = forced(on11, on12, on21, on22, push, ja, jb, 0, p2);
      q1 = forced(on11, on12, on21, on22, push, ja, jb, ton, q2);
      s1 = forced(off11, off12, off21, off22, push, ja, jb, ton, s2);
      r1 = forced(off11, off12, off21, off22, push, ja, jb, 2 * `M_PI, r2);
      m11 = eoff11 * eon11 + eoff12 * eon21;
      m12 = eoff11 * eon12 + eoff12 * eon22;
      m21 = eoff21 * eon11 + eoff22 * eon21;
      m22 = eoff21 * eon12 + eoff22 * eon22;
      dv = r1 + eoff11 * (q1 - s1) + eoff12 * (q2 - s2) - m11 * p1 - m12 * p2;
      di = r2 + eoff21 * (q1 - s1) + eoff22 * (q2 - s2) - m21 * p1 - m22 * p2;
      mdet = (1 - m11) * (1 - m22) - m12 * m21;
      x0v = ((1 - m22) * dv + m12 * di) / mdet;
      x0i = (m21 * dv + (1 - m11) * di) / mdet;

      // drain at turn-off
      x1v = q1 + eon11 * (x0v - p1) + eon12 * (x0i - p2);
      x1i = q2 + eon21 * (x0v - p1) + eon22 * (x0i - p2);

      // trapezoidal sums over each interval
      fc = 0;
      fs = 0;
      vmax = x0v;
      imean = 0;
      i2mean = 0;
      v2on = 0;
      for (interval = 0; interval < 2; interval = interval + 1) begin
        start = (interval == 0) ? 0 : ton;
        span = (interval == 0) ? ton : 2 * `M_PI - ton;
        for (k = 0; k <= n; k = k + 1) begin
          theta = start + span * k / n;
          weight = ((k == 0 || k == n) ? 0.5 : 1.0) * span / n;
          if (interval == 0) begin
            unused = propagator(on11, on12, on21, on22, theta, e11, e12, e21, e22);
            part_v = forced(on11, on12, on21, on22, push, ja, jb, theta, part_i);
            v = part_v + e11 * (x0v - p1) + e12 * (x0i - p2);
            i = part_i + e21 * (x0v - p1) + e22 * (x0i - p2);
            // the first sample is the shunt before it empties
            if (k > 0)
              v2on = v2on + weight * v * v / ton;
          end else begin
            unused = propagator(off11, off12, off21, off22, theta - ton, e11, e12, e21, e22);
            part_v = forced(off11, off12, off21, off22, push, ja, jb, theta, part_i);
            v = part_v + e11 * (x1v - s1) + e12 * (x1i - s2);
            i = part_i + e21 * (x1v - s1) + e22 * (x1i - s2);
          end
          fc = fc + weight * v * cos(theta) / `M_PI;
          fs = fs + weight * v * sin(theta) / `M_PI;
          imean = imean + weight * i / (2 * `M_PI);
          i2mean = i2mean + weight * i * i / (2 * `M_PI);
          if (v > vmax)
            vmax = v;
        end
      end
      v0 = x0v;
      dv0 = off11 * x0v + off12 * x0i - ja;
      period = fc;
    end
  endfunction

  real supply, ron_now, gon, wc, wl, c0, s0, ca, sa, cb, sb, det, ia, ib;
  real fc, fs, vmax, v0, tilt, imean, i2mean, v2on, into_branch, delivered, feed_loss;

  analog begin
    supply = V(vdd);
    wc = 2 * `M_PI * freq * cshunt;
    wl = 2 * `M_PI * freq * lfeed;

    // on-resistance at this temperature and gate drive; the operating point
    // starts from a zero supply, so the drive and the powers are floored
    ron_now = ron * pow($temperature / (tref + `P_CELSIUS0), ron_texp)
              * (vref - ron_vth) / max(supply - ron_vth, 1e-3);
    gon = 1 / max(ron_now, ron_min);

    // the fundamental is linear in the supply and in the branch current, so three
    // periods give the balance fc - j fs = (rload + j xseries)(ia - j ib)
    c0 = period(gon, wc, wl, rfeed, duty, supply, 0, 0, points, s0, vmax, v0, tilt, imean, i2mean, v2on);
    ca = period(gon, wc, wl, rfeed, duty, 0, 1, 0, points, sa, vmax, v0, tilt, imean, i2mean, v2on);
    cb = period(gon, wc, wl, rfeed, duty, 0, 0, 1, points, sb, vmax, v0, tilt, imean, i2mean, v2on);
    det = (ca - rload) * (sb - rload) - (cb - xseries) * (sa + xseries);
    ia = (-c0 * (sb - rload) + (cb - xseries) * s0) / det;
    ib = (-(ca - rload) * s0 + (sa + xseries) * c0) / det;
    fc = period(gon, wc, wl, rfeed, duty, supply, ia, ib, points, fs, vmax, v0, tilt, imean, i2mean, v2on);

    // powers; the switch takes what the branch and the feed coil do not
    into_branch = 0.5 * (ia * ia + ib * ib) * rload;
    delivered = gain * into_branch;
    feed_loss = rfeed * i2mean;

    V(pout) <+ 10 * log(max(delivered, 1e-18) / 1e-3);
    V(eff) <+ 100 * delivered / max(supply * imean, 1e-18);
    V(peak) <+ vmax;
    V(von) <+ v0;
    V(slope) <+ tilt;
    V(idc) <+ imean;
    V(vsw) <+ sqrt(v2on + 1e-24);
    V(psw) <+ supply * imean - into_branch - feed_loss;
    V(pfeed) <+ feed_loss;
  end
endmodule
