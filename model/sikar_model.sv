// sikar_model: real-number model of Sikar's analog die for the chip's simulations.
//
// It takes the sequencer's outputs (code, normal, quench, kick, det_en, strobe) and gives the
// comparator's decision, so that a trim runs on it; its functions give the tail current, the
// pairs' negative conductance, the onset code, the resonators' Q and S21(f).
// Parameters come from block runs at one supply and temperature (bench/model.py fits them) and
// are read with read_params(); a die trimmed at one condition and used at another reads its
// second set after the trim.
//
// Equations (SI units; f in Hz, w = 2 pi f):
//   Tail current, each pair:   I(code, mode) = (N_tail / N_mode) * I_u * (P + code)
//                              N_mode = N_test in test mode (normal = 0), N_norm in normal mode
//   Pair (a-b element y and a shunt y_c from each end to ground):
//                              y   = -g(I, f) + j w C_d(I)
//                              g   = g_1 * (I / 1 mA)^n_g * (1 + a_g (f - f_r)/1 GHz) * s_g
//                              C_d = c_d0 + c_d1 I;   y_c = g_c1 (I / 1 mA)^n_c + j w (c_c0 + c_c1 I)
//                              (y_c: each drain's gm against the tails' capacitance, AC ground at 6 GHz)
//   Resonator (the fixture's lossy lambda/2 line, fed at its centre through the choke):
//                              each half: R_h = pi f_q z0 td / q0 (1 + tc (T - 27)),
//                              L_h = z0 td / 2, C_h = td / (2 z0);  theta = sqrt((R_h + j w L_h) j w C_h)
//                              Y11 = theta / ((R_h + j w L_h) tanh theta),
//                              Y12 = -theta / ((R_h + j w L_h) sinh theta)
//                              choke to AC ground: R_ch (1 + tc (T - 27)) + j w L_ch
//   Loss cancelled:            x = (g - Re y_c / 2) / G_L at f_q (the net conductance that a probe
//                              across the pair alone sees: y + y_c / 2),
//                              G_L = pi / (8 z0 q0) (1 + tc (T - 27)), the line's at f_q
//   Resonator Q with its pair: Q_enh = q0 / (1 - x)   (infinite at x = 1, negative above: the
//                              ports' loading keeps the filter stable up to the onset)
//   Loaded Q of the filter:    Q_L = f_c / BW, the -3 dB edges of S21 either side of its peak
//   Inverters and loads:       series C01, C12, C23 with their bottom-plate shunts; shunt loads
//                              y_k (kick switch) at a1 and the detector's 2-port at a2, b2
//   S21 = 2 V(p2) / E with port 1 a 50 ohm source of EMF E and port 2 a 50 ohm load:
//   nodal analysis of p1 a1 b1 a2 b2 p2 (each line's centre node eliminated).
//   Onset: the filter oscillates at a code when the admittance that a probe sees across a1-b1
//   has Re Y < 0 where Im Y rises through zero (as bench/meas.py reads the transistors).
//   Comparator: at the strobe's rising edge, after a kick since the last quench, with det_en,
//   cmp = 1 when the code oscillates in the present mode. The transistors' detector trips at the
//   onset or one code above it (design review R1); the model decides at the onset itself.
`timescale 1ns / 1ps
module sikar_model (
    input  logic [4:0] code,
    input  logic       normal,
    input  logic       quench,
    input  logic       kick,
    input  logic       det_en,
    input  logic       sample,
    input  logic       strobe,
    output logic       cmp
);
  localparam int NN = 6;  // nodes of the nodal analysis
  localparam int P1 = 0, A1 = 1, B1 = 2, A2 = 3, B2 = 4, P2 = 5;
  localparam real PI = 3.14159265358979;
  localparam real R_PORT = 50.0;

  // --- parameters (read_params); names as in the parameter file
  real temp_c, i_u, p_ped, n_tail, n_test, n_norm, p_norm;
  real g_1, n_g, a_g, f_r, c_d0, c_d1, g_c1, n_c, c_c0, c_c1;
  real z0, td, q0, f_q, tc, l_ch, r_ch;
  real c01, c01_b, c12, c12_b, c23, c23_b;            // series C, bottom-plate shunt C
  real g_k, c_k;                                      // kick switch at a1
  real g_d11, c_d11, g_d12, c_d12;                    // detector 2-port at a2, b2
  real s_g = 1.0;  // scale on g: 1 for the die; the sequencer bench moves the onset with it

  // --- complex numbers: {re, im} as two IEEE doubles in one vector
  typedef logic [127:0] cplx;
  function automatic cplx cx(input real re, input real im);
    return {$realtobits(re), $realtobits(im)};
  endfunction
  function automatic real re_(input cplx z);
    return $bitstoreal(z[127:64]);
  endfunction
  function automatic real im_(input cplx z);
    return $bitstoreal(z[63:0]);
  endfunction
  function automatic real cabs(input cplx z);
    return $sqrt(re_(z) * re_(z) + im_(z) * im_(z));
  endfunction
  function automatic cplx cadd(input cplx a, input cplx b);
    return cx(re_(a) + re_(b), im_(a) + im_(b));
  endfunction
  function automatic cplx csub(input cplx a, input cplx b);
    return cx(re_(a) - re_(b), im_(a) - im_(b));
  endfunction
  function automatic cplx cmul(input cplx a, input cplx b);
    return cx(re_(a) * re_(b) - im_(a) * im_(b), re_(a) * im_(b) + im_(a) * re_(b));
  endfunction
  function automatic cplx cdiv(input cplx a, input cplx b);
    real d;
    d = re_(b) * re_(b) + im_(b) * im_(b);
    return cx((re_(a) * re_(b) + im_(a) * im_(b)) / d, (im_(a) * re_(b) - re_(a) * im_(b)) / d);
  endfunction
  function automatic cplx cneg(input cplx a);
    return cx(-re_(a), -im_(a));
  endfunction
  function automatic cplx csqrt(input cplx z);
    real r, sr, si;
    r  = cabs(z);
    sr = $sqrt((r + re_(z)) / 2.0);
    si = $sqrt((r - re_(z)) / 2.0);
    return cx(sr, im_(z) < 0.0 ? -si : si);
  endfunction
  function automatic cplx csinh(input cplx z);
    return cx($sinh(re_(z)) * $cos(im_(z)), $cosh(re_(z)) * $sin(im_(z)));
  endfunction
  function automatic cplx ccosh(input cplx z);
    return cx($cosh(re_(z)) * $cos(im_(z)), $sinh(re_(z)) * $sin(im_(z)));
  endfunction

  // --- equations
  // test mode: the DAC's pedestal p_ped and n_test diode units; normal mode: its pedestal p_norm
  // and n_norm units, so that the fraction k = (n_test / n_norm) (p_norm + c) / (p_ped + c) falls
  // with the code, which carries the process
  function automatic real i_tail(input int c, input bit nrm);
    return n_tail / (nrm ? n_norm : n_test) * i_u * ((nrm ? p_norm : p_ped) + c);
  endfunction

  function automatic real g_neg(input real i, input real f);
    return s_g * g_1 * $pow(i / 1e-3, n_g) * (1.0 + a_g * (f - f_r) / 1e9);
  endfunction

  function automatic real tfac();
    return 1.0 + tc * (temp_c - 27.0);
  endfunction

  function automatic real g_loss();
    return PI / (8.0 * z0 * q0) * tfac();
  endfunction

  function automatic real x_of(input int c, input bit nrm);
    real i;
    i = i_tail(c, nrm);
    return (g_neg(i, f_q) - 0.5 * g_c1 * $pow(i / 1e-3, n_c)) / g_loss();
  endfunction

  function automatic real q_enh(input int c, input bit nrm);
    return q0 / (1.0 - x_of(c, nrm));
  endfunction

  // --- nodal matrix (yr + j yi)[i*NN + j] and the right-hand side / solution vr + j vi
  real yr[NN*NN], yi[NN*NN], vr[NN], vi[NN];

  function automatic void add(input int i, input int j, input cplx a);
    yr[i*NN+j] += re_(a);
    yi[i*NN+j] += im_(a);
  endfunction
  // symmetric 2-port (Y11 = Y22, Y12 = Y21) between nodes a and b
  function automatic void stamp2(input int a, input int b, input cplx y11, input cplx y12);
    add(a, a, y11); add(b, b, y11); add(a, b, y12); add(b, a, y12);
  endfunction
  function automatic void stamp_series(input int a, input int b, input cplx ys);
    stamp2(a, b, ys, cneg(ys));
  endfunction
  function automatic void stamp_shunt(input int a, input cplx ys);
    add(a, a, ys);
  endfunction

  // lambda/2 line between a and b: two half lines (y11, y12) and, at the centre, the feed's
  // choke y_ch to AC ground; the centre node eliminated:
  //   Y_ab,ab = y11 - y12^2 / D,  Y_ab,ba = -y12^2 / D,  D = 2 y11 + y_ch
  function automatic void stamp_line(input int a, input int b, input real w);
    real rh, lh, ch;
    cplx zs, th, y11, y12, ych, d, q;
    rh  = PI * f_q * z0 * td / q0 * tfac();
    lh  = z0 * td / 2.0;
    ch  = td / (2.0 * z0);
    zs  = cx(rh, w * lh);                       // series impedance of a half line
    th  = csqrt(cmul(zs, cx(0.0, w * ch)));     // theta = sqrt(Z Y)
    y11 = cdiv(cmul(th, ccosh(th)), cmul(zs, csinh(th)));
    y12 = cneg(cdiv(th, cmul(zs, csinh(th))));
    ych = cdiv(cx(1.0, 0.0), cx(r_ch * tfac(), w * l_ch));
    d   = cadd(cmul(cx(2.0, 0.0), y11), ych);
    q   = cdiv(cmul(y12, y12), d);
    stamp2(a, b, csub(y11, q), cneg(q));
  endfunction

  function automatic void stamp_pair(input int a, input int b, input real i, input real f);
    real w;
    w = 2.0 * PI * f;
    stamp_series(a, b, cx(-g_neg(i, f), w * (c_d0 + c_d1 * i)));
    stamp_shunt(a, cx(g_c1 * $pow(i / 1e-3, n_c), w * (c_c0 + c_c1 * i)));
    stamp_shunt(b, cx(g_c1 * $pow(i / 1e-3, n_c), w * (c_c0 + c_c1 * i)));
  endfunction

  function automatic void build(input real f, input int c, input bit nrm);
    real w, i;
    w = 2.0 * PI * f;
    i = i_tail(c, nrm);
    for (int k = 0; k < NN * NN; k++) begin yr[k] = 0.0; yi[k] = 0.0; end
    stamp_shunt(P1, cx(1.0 / R_PORT, 0.0));              // port 1: the source's 50 ohm
    stamp_shunt(P2, cx(1.0 / R_PORT, 0.0));              // port 2: the LNA input
    stamp_series(P1, A1, cx(0.0, w * c01));  stamp_shunt(P1, cx(0.0, w * c01_b));
    stamp_series(B1, A2, cx(0.0, w * c12));  stamp_shunt(A2, cx(0.0, w * c12_b));
    stamp_series(B2, P2, cx(0.0, w * c23));  stamp_shunt(P2, cx(0.0, w * c23_b));
    stamp_line(A1, B1, w);
    stamp_line(A2, B2, w);
    stamp_pair(A1, B1, i, f);
    stamp_pair(A2, B2, i, f);
    stamp_shunt(A1, cx(g_k, w * c_k));                   // kick switch, off
    stamp2(A2, B2, cx(g_d11, w * c_d11), cx(g_d12, w * c_d12));  // detector inputs
  endfunction

  // solve Y x = v in place, x into v (Gaussian elimination with partial pivoting)
  function automatic void nodal_solve();
    real tr, ti, fr, fi, d, best, mag;
    int p;
    for (int c = 0; c < NN; c++) begin
      p = c;
      best = yr[c*NN+c] * yr[c*NN+c] + yi[c*NN+c] * yi[c*NN+c];
      for (int r = c + 1; r < NN; r++) begin
        mag = yr[r*NN+c] * yr[r*NN+c] + yi[r*NN+c] * yi[r*NN+c];
        if (mag > best) begin p = r; best = mag; end
      end
      if (best == 0.0) $fatal(1, "sikar_model: singular nodal matrix");
      if (p != c) begin
        for (int k = 0; k < NN; k++) begin
          tr = yr[c*NN+k]; yr[c*NN+k] = yr[p*NN+k]; yr[p*NN+k] = tr;
          ti = yi[c*NN+k]; yi[c*NN+k] = yi[p*NN+k]; yi[p*NN+k] = ti;
        end
        tr = vr[c]; vr[c] = vr[p]; vr[p] = tr;
        ti = vi[c]; vi[c] = vi[p]; vi[p] = ti;
      end
      for (int r = c + 1; r < NN; r++) begin
        // f = y[r][c] / y[c][c]
        fr = (yr[r*NN+c] * yr[c*NN+c] + yi[r*NN+c] * yi[c*NN+c]) / best;
        fi = (yi[r*NN+c] * yr[c*NN+c] - yr[r*NN+c] * yi[c*NN+c]) / best;
        for (int k = c; k < NN; k++) begin
          tr = yr[c*NN+k];
          ti = yi[c*NN+k];
          yr[r*NN+k] -= fr * tr - fi * ti;
          yi[r*NN+k] -= fr * ti + fi * tr;
        end
        tr = vr[c];
        ti = vi[c];
        vr[r] -= fr * tr - fi * ti;
        vi[r] -= fr * ti + fi * tr;
      end
    end
    for (int r = NN - 1; r >= 0; r--) begin
      tr = vr[r];
      ti = vi[r];
      for (int k = r + 1; k < NN; k++) begin
        tr -= yr[r*NN+k] * vr[k] - yi[r*NN+k] * vi[k];
        ti -= yr[r*NN+k] * vi[k] + yi[r*NN+k] * vr[k];
      end
      d = yr[r*NN+r] * yr[r*NN+r] + yi[r*NN+r] * yi[r*NN+r];
      vr[r] = (tr * yr[r*NN+r] + ti * yi[r*NN+r]) / d;
      vi[r] = (ti * yr[r*NN+r] - tr * yi[r*NN+r]) / d;
    end
  endfunction

  function automatic void clear_rhs();
    for (int k = 0; k < NN; k++) begin vr[k] = 0.0; vi[k] = 0.0; end
  endfunction

  // S21 = 2 V(p2) / E: the source E through 50 ohm is a current E/50 into p1
  function automatic cplx s21(input real f, input int c, input bit nrm);
    build(f, c, nrm);
    clear_rhs();
    vr[P1] = 1.0 / R_PORT;
    nodal_solve();
    return cx(2.0 * vr[P2], 2.0 * vi[P2]);
  endfunction

  function automatic real s21_db(input real f, input int c, input bit nrm);
    return 20.0 * $log10(cabs(s21(f, c, nrm)));
  endfunction

  // admittance that a probe across a1-b1 sees
  function automatic cplx y_probe(input real f, input int c, input bit nrm);
    build(f, c, nrm);
    clear_rhs();
    vr[A1] = 1.0;
    vr[B1] = -1.0;
    nodal_solve();
    return cdiv(cx(1.0, 0.0), cx(vr[A1] - vr[B1], vi[A1] - vi[B1]));
  endfunction

  // a natural mode grows: Re Y < 0 where Im Y rises through zero (3 to 10 GHz in 100 MHz
  // steps, each crossing refined by bisection to 6 kHz)
  function automatic bit unstable(input int c, input bit nrm);
    real f0, f1, lo, hi;
    cplx y0, y1, ym;
    bit any_mode, grows;
    any_mode = 0;
    grows = 0;
    f0 = 3e9;
    y0 = y_probe(f0, c, nrm);
    for (int s = 1; s <= 70; s++) begin
      f1 = 3e9 + 0.1e9 * s;
      y1 = y_probe(f1, c, nrm);
      if (im_(y0) < 0.0 && im_(y1) >= 0.0) begin
        lo = f0;
        hi = f1;
        repeat (14) begin
          ym = y_probe(0.5 * (lo + hi), c, nrm);
          if (im_(ym) < 0.0) lo = 0.5 * (lo + hi); else hi = 0.5 * (lo + hi);
        end
        ym = y_probe(0.5 * (lo + hi), c, nrm);
        any_mode = 1;
        if (re_(ym) < 0.0) grows = 1;
      end
      f0 = f1;
      y0 = y1;
    end
    if (!any_mode) $fatal(1, "sikar_model: Im Y never rises through zero from 3 to 10 GHz");
    return grows;
  endfunction

  // loaded Q of the filter: centre over 3 dB bandwidth, from S21 on a 10 MHz grid from 3 to 9 GHz
  // (edges interpolated, the centre their mid-point); 0 when an edge lies outside the sweep
  function automatic real q_loaded(input int c, input bit nrm);
    real s[601], pk, lo, hi, lev;
    int ipk;
    ipk = 0;
    for (int k = 0; k <= 600; k++) begin
      s[k] = s21_db(3e9 + k * 1e7, c, nrm);
      if (s[k] > s[ipk]) ipk = k;
    end
    lev = s[ipk] - 3.0;
    lo = 0.0;
    hi = 0.0;
    for (int k = ipk; k > 0; k--)
      if (lo == 0.0 && s[k-1] < lev && lev <= s[k])
        lo = 3e9 + 1e7 * (k - 1 + (lev - s[k-1]) / (s[k] - s[k-1]));
    for (int k = ipk; k < 600; k++)
      if (hi == 0.0 && s[k] >= lev && lev > s[k+1])
        hi = 3e9 + 1e7 * (k + (s[k] - lev) / (s[k] - s[k+1]));
    if (lo == 0.0 || hi == 0.0) return 0.0;
    return 0.5 * (lo + hi) / (hi - lo);
  endfunction

  // lowest code that oscillates in test mode; 32 when none does
  function automatic int onset_code();
    for (int c = 0; c < 32; c++) if (unstable(c, 1'b0)) return c;
    return 32;
  endfunction

  // --- the comparator as the sequencer sees it
  bit kicked = 0;
  initial cmp = 1'b0;
  always @(posedge quench) kicked = 0;
  always @(posedge kick) if (!quench) kicked = 1;
  always @(posedge strobe) cmp = det_en && kicked && !quench && unstable(int'(code), normal);

  // --- parameters: one "name value" a line, '#' comments; every name once, none unknown
  localparam int N_PARAMS = 36;
  task automatic read_params(input string fname);
    int fd, n, k;
    string line, name;
    real v;
    logic [N_PARAMS-1:0] seen;
    seen = '0;
    fd = $fopen(fname, "r");
    if (fd == 0) $fatal(1, "sikar_model: cannot open %s", fname);
    while (!$feof(fd)) begin
      line = "";
      n = $fgets(line, fd);
      if (n != 0 && line.len() >= 2 && line[0] != "#") begin
        if ($sscanf(line, "%s %f", name, v) != 2) $fatal(1, "sikar_model: unparsed line in %s: %s", fname, line);
        k = -1;
        if (name == "temp_c") begin temp_c = v; k = 0; end
        else if (name == "i_u") begin i_u = v; k = 1; end
        else if (name == "p_ped") begin p_ped = v; k = 2; end
        else if (name == "n_tail") begin n_tail = v; k = 3; end
        else if (name == "n_test") begin n_test = v; k = 4; end
        else if (name == "n_norm") begin n_norm = v; k = 5; end
        else if (name == "g_1") begin g_1 = v; k = 6; end
        else if (name == "n_g") begin n_g = v; k = 7; end
        else if (name == "a_g") begin a_g = v; k = 8; end
        else if (name == "f_r") begin f_r = v; k = 9; end
        else if (name == "c_d0") begin c_d0 = v; k = 10; end
        else if (name == "c_d1") begin c_d1 = v; k = 11; end
        else if (name == "n_c") begin n_c = v; k = 12; end
        else if (name == "g_c1") begin g_c1 = v; k = 13; end
        else if (name == "c_c0") begin c_c0 = v; k = 14; end
        else if (name == "c_c1") begin c_c1 = v; k = 15; end
        else if (name == "z0") begin z0 = v; k = 16; end
        else if (name == "td") begin td = v; k = 17; end
        else if (name == "q0") begin q0 = v; k = 18; end
        else if (name == "f_q") begin f_q = v; k = 19; end
        else if (name == "tc") begin tc = v; k = 20; end
        else if (name == "l_ch") begin l_ch = v; k = 21; end
        else if (name == "r_ch") begin r_ch = v; k = 22; end
        else if (name == "c01") begin c01 = v; k = 23; end
        else if (name == "c01_b") begin c01_b = v; k = 24; end
        else if (name == "c12") begin c12 = v; k = 25; end
        else if (name == "c12_b") begin c12_b = v; k = 26; end
        else if (name == "c23") begin c23 = v; k = 27; end
        else if (name == "c23_b") begin c23_b = v; k = 28; end
        else if (name == "g_k") begin g_k = v; k = 29; end
        else if (name == "c_k") begin c_k = v; k = 30; end
        else if (name == "g_d11") begin g_d11 = v; k = 31; end
        else if (name == "c_d11") begin c_d11 = v; k = 32; end
        else if (name == "g_d12") begin g_d12 = v; k = 33; end
        else if (name == "c_d12") begin c_d12 = v; k = 34; end
        else if (name == "p_norm") begin p_norm = v; k = 35; end
        else $fatal(1, "sikar_model: unknown parameter %s in %s", name, fname);
        if (seen[k]) $fatal(1, "sikar_model: %s given twice in %s", name, fname);
        seen[k] = 1'b1;
      end
    end
    $fclose(fd);
    if (seen != {N_PARAMS{1'b1}}) $fatal(1, "sikar_model: parameters missing in %s (mask %b)", fname, seen);
  endtask
endmodule
