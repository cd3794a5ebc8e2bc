// DCO, divider, retime and detector of the Havrik loop, fitted to the characterisation file
`timescale 1ps/1fs

module havrik_plant (
  input  logic         ref_clk,
  input  logic         run_req,
  input  logic [4:0]   band,
  input  logic [126:0] fine,
  input  logic [2:0]   prop,
  input  logic         pol,
  input  logic [3:0]   p,
  input  logic [1:0]   s,
  input  real          temperature_c,
  input  real          supply_mv,
  input  real          sag_ppm,
  output logic         run,
  output logic         tcr,
  output logic         fb,
  output logic         early
);
  // Characterisation
  real fast_ps [0:31];
  real slow_ps [0:31];
  real prop_step_ps [0:2];
  real start_ps [0:1];
  real first_fb_ps [0:1];
  real first_tcr_ps [0:1];
  real fine_step_ps;
  real first_modulus;
  real first_period_ps;
  real pol_step_ps;
  real div_delay_ps;
  real tcr_delay_ps;
  real bbpd_offset_ps;
  real bbpd_tcq_ps;
  real detector_noise_ps;
  real preset_band;
  real curve_band;
  real preset_fine;
  real temp_c;
  real tempco_ppm_per_c;
  real pushing_mhz_per_mv;
  bit  drift_loaded = 1'b0;
  real bow;
  // an odd number of curve points, 3 to CURVE_MOST, as the file gives them
  localparam int CURVE_MOST = 9;
  int  curve_points;
  real curve_fine [0:CURVE_MOST-1];
  real curve_ps [0:CURVE_MOST-1];
  real curve_fit [0:2];
  real curve_low, curve_high;
  int  extra_edges [0:1];
  bit  loaded = 1'b0;

  // Set by the testbench before it calls load. fine_gain scales the fine array and the
  // prop loads, for a plant whose gain the logic must measure.
  real period_scale = 1.0;
  real fine_gain = 1.0;
  real noise_ps = 0.0;
  int  seed = 1;

  task automatic load(input string path);
    int file, index, got;
    string line, key;
    real value;
    bit [31:0] seen_fast, seen_slow;
    bit [2:0] seen_prop;
    bit [1:0] seen_start, seen_fb, seen_tcr;
    bit [12:0] seen;
    bit [2:0] seen_drift;
    bit [CURVE_MOST-1:0] seen_curve_fine, seen_curve_ps;

    seen_fast = '0; seen_slow = '0; seen_prop = '0;
    seen_start = '0; seen_fb = '0; seen_tcr = '0; seen = '0; seen_drift = '0;
    seen_curve_fine = '0; seen_curve_ps = '0;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "can't open the characterisation file %s", path);

    while ($fgets(line, file)) begin
      for (int k = 0; k < line.len(); k++)
        if (line[k] == "#") begin
          if (k == 0) line = "";
          else line = line.substr(0, k - 1);
          break;
        end
      key = "";
      got = $sscanf(line, "%s = %f", key, value);
      if (key == "" || key == "corner") continue;
      if (got != 2) $fatal(1, "%s: garbled line '%s'", path, line);

      if ($sscanf(key, "dco_fast_ps.%d", index) == 1 && index >= 0 && index < 32) begin
        fast_ps[index] = value; seen_fast[index] = 1'b1;
      end else if ($sscanf(key, "dco_slow_ps.%d", index) == 1 && index >= 0 && index < 32) begin
        slow_ps[index] = value; seen_slow[index] = 1'b1;
      end else if ($sscanf(key, "prop_step_ps.%d", index) == 1 && index >= 0 && index < 3) begin
        prop_step_ps[index] = value; seen_prop[index] = 1'b1;
      end else if ($sscanf(key, "curve_fine.%d", index) == 1 && index >= 0 && index < CURVE_MOST) begin
        curve_fine[index] = value; seen_curve_fine[index] = 1'b1;
      end else if ($sscanf(key, "curve_ps.%d", index) == 1 && index >= 0 && index < CURVE_MOST) begin
        curve_ps[index] = value; seen_curve_ps[index] = 1'b1;
      end else if ($sscanf(key, "start_ps.%d", index) == 1 && index >= 0 && index < 2) begin
        start_ps[index] = value; seen_start[index] = 1'b1;
      end else if ($sscanf(key, "first_fb_ps.%d", index) == 1 && index >= 0 && index < 2) begin
        first_fb_ps[index] = value; seen_fb[index] = 1'b1;
      end else if ($sscanf(key, "first_tcr_ps.%d", index) == 1 && index >= 0 && index < 2) begin
        first_tcr_ps[index] = value; seen_tcr[index] = 1'b1;
      end else begin
        if (key == "vdd") seen[0] = 1'b1;
        else if (key == "fine_step_ps")    begin fine_step_ps = value;    seen[1] = 1'b1; end
        else if (key == "first_modulus")   begin first_modulus = value;   seen[2] = 1'b1; end
        else if (key == "first_period_ps") begin first_period_ps = value; seen[3] = 1'b1; end
        else if (key == "div_delay_ps")    begin div_delay_ps = value;    seen[4] = 1'b1; end
        else if (key == "tcr_delay_ps")    begin tcr_delay_ps = value;    seen[5] = 1'b1; end
        else if (key == "bbpd_offset_ps")  begin bbpd_offset_ps = value;  seen[6] = 1'b1; end
        else if (key == "bbpd_tcq_ps")     begin bbpd_tcq_ps = value;     seen[7] = 1'b1; end
        else if (key == "preset_band")     begin preset_band = value;     seen[8] = 1'b1; end
        else if (key == "preset_fine")     begin preset_fine = value;     seen[9] = 1'b1; end
        else if (key == "pol_step_ps")     begin pol_step_ps = value;     seen[10] = 1'b1; end
        else if (key == "curve_band")      begin curve_band = value;      seen[11] = 1'b1; end
        else if (key == "detector_noise_ps") begin detector_noise_ps = value; seen[12] = 1'b1; end
        else if (key == "temp_c")          begin temp_c = value;          seen_drift[0] = 1'b1; end
        else if (key == "tempco_ppm_per_c")   begin tempco_ppm_per_c = value;   seen_drift[1] = 1'b1; end
        else if (key == "pushing_mhz_per_mv") begin pushing_mhz_per_mv = value; seen_drift[2] = 1'b1; end
      end
    end
    $fclose(file);

    curve_points = 0;
    while (curve_points < CURVE_MOST && seen_curve_fine[curve_points]) curve_points++;
    if (seen_curve_ps != seen_curve_fine || (seen_curve_fine >> curve_points) != 0
        || curve_points < 3 || curve_points % 2 == 0)
      $fatal(1, "%s: the curve needs an odd number of points from 0, 3 to %0d, in both keys (curve %b %b)",
             path, CURVE_MOST, seen_curve_fine, seen_curve_ps);
    if (!(&seen_fast) || !(&seen_slow) || !(&seen_prop) || !(&seen_start) || !(&seen_fb)
        || !(&seen_tcr) || !(&seen))
      $fatal(1, "%s: missing keys (fast %h, slow %h, prop %b, start %b, fb %b, tcr %b, other %b)",
             path, seen_fast, seen_slow, seen_prop, seen_start, seen_fb, seen_tcr, seen);

    // The drift keys come as a set, and only the drift runs need them: a file without them
    // leaves the DCO where the corner has it
    if (seen_drift != '0 && !(&seen_drift))
      $fatal(1, "%s: the drift keys come as a set (temp_c, tempco_ppm_per_c, pushing_mhz_per_mv: %b)", path,
             seen_drift);
    drift_loaded = &seen_drift;
    if (!drift_loaded) begin
      temp_c = 0.0;
      tempco_ppm_per_c = 0.0;
      pushing_mhz_per_mv = 0.0;
    end

    // First count after a restart, in DCO edges beyond its modulus. We take it from
    // the measured first fb, so a run edge that clocks the prescaler (or one that
    // doesn't) shows here as it does in the transistors.
    for (int polarity = 0; polarity < 2; polarity++) begin
      int from_fb, from_tcr;
      from_fb = $rtoi((first_fb_ps[polarity] - start_ps[polarity] - div_delay_ps) / first_period_ps + 0.5);
      from_tcr = $rtoi((first_tcr_ps[polarity] - start_ps[polarity] - tcr_delay_ps) / first_period_ps + 0.5);
      if (from_fb != from_tcr)
        $fatal(1, "%s: first fb and first tcr disagree on the edge count for pol %0d", path, polarity);
      extra_edges[polarity] = from_fb - ($rtoi(first_modulus) - 1);
      $display("first_count_extra_edges.%0d = %0d", polarity, extra_edges[polarity]);
    end

    // Bow of the fine array. The ring's period is not a straight line in the fine code,
    // so we fit x * (1 - x) to first_period_ps at the preset code, as a fraction of the
    // band's span, and scale it by the span in the other bands.
    begin
      int b;
      real x, span;
      b = $rtoi(preset_band);
      x = preset_fine / 127.0;
      if (b < 0 || b > 31 || preset_band != b || preset_fine < 1.0 || preset_fine > 126.0
          || preset_fine != $rtoi(preset_fine))
        $fatal(1, "%s: preset band %0g, fine %0g is not a code inside the fine array", path, preset_band, preset_fine);
      span = slow_ps[b] - fast_ps[b];
      if (span <= 0.0) $fatal(1, "%s: band %0d does not slow down with its fine code", path, b);
      bow = (first_period_ps - fast_ps[b] - span * x) / (span * x * (1.0 - x));
      $display("dco_bow = %.5f", bow);

      // The measured curve replaces the bowed line in its own band between its end codes,
      // and the difference tapers to none at the ends of the array. A parabola fitted
      // to the points smooths their scatter of about 10 fs, a tenth of a fine unit at tt.
      // The curve runs at pol 1 and the line at the mean of both pol.
      for (int k = 0; k < curve_points; k++)
        if (curve_fine[k] < 1.0 || curve_fine[k] > 126.0 || curve_fine[k] != $rtoi(curve_fine[k])
            || (k > 0 && curve_fine[k] <= curve_fine[k - 1]))
          $fatal(1, "%s: curve codes must rise inside the fine array", path);
      b = $rtoi(curve_band);
      if (b < 0 || b > 31 || curve_band != b) $fatal(1, "%s: curve band %0g is not a band", path, curve_band);
      fit_curve();
      curve_low = curve_at(curve_fine[0]) - bowed_ps(b, curve_fine[0]);
      curve_high = curve_at(curve_fine[curve_points - 1]) - bowed_ps(b, curve_fine[curve_points - 1]);
      $display("dco_curve_correction_ps = %.4f %.4f %.4f", curve_low,
               curve_at(curve_fine[curve_points / 2]) - bowed_ps(b, curve_fine[curve_points / 2]), curve_high);
    end
    loaded = 1'b1;
  endtask

  function automatic real bowed_ps(input int b, input real code);
    real x;
    x = code / 127.0;
    return fast_ps[b] + (slow_ps[b] - fast_ps[b]) * x * (1.0 + bow * (1.0 - x));
  endfunction

  // Least-squares parabola through the curve points, in the code less the middle one
  task automatic fit_curve();
    real s [0:4];
    real r [0:2];
    real m [0:2][0:2];
    real det, u;
    for (int k = 0; k < 5; k++) s[k] = 0.0;
    for (int k = 0; k < 3; k++) r[k] = 0.0;
    for (int k = 0; k < curve_points; k++) begin
      u = curve_fine[k] - curve_fine[curve_points / 2];
      for (int e = 0; e < 5; e++) s[e] += u ** e;
      for (int e = 0; e < 3; e++) r[e] += (curve_ps[k] - pol_step_ps / 2.0) * u ** e;
    end
    for (int i = 0; i < 3; i++) for (int j = 0; j < 3; j++) m[i][j] = s[i + j];
    det = m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1]) - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
        + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]);
    for (int c = 0; c < 3; c++) begin
      real a [0:2][0:2];
      for (int i = 0; i < 3; i++) for (int j = 0; j < 3; j++) a[i][j] = (j == c) ? r[i] : m[i][j];
      curve_fit[c] = (a[0][0] * (a[1][1] * a[2][2] - a[1][2] * a[2][1]) - a[0][1] * (a[1][0] * a[2][2] - a[1][2] * a[2][0])
                      + a[0][2] * (a[1][0] * a[2][1] - a[1][1] * a[2][0])) / det;
    end
  endtask

  function automatic real curve_at(input real code);
    real u;
    u = code - curve_fine[curve_points / 2];
    return curve_fit[0] + curve_fit[1] * u + curve_fit[2] * u * u;
  endfunction

  function automatic real correction_ps(input int b, input real code);
    if (b != $rtoi(curve_band)) return 0.0;
    if (code < curve_fine[0]) return curve_low * code / curve_fine[0];
    if (code > curve_fine[curve_points - 1])
      return curve_high * (127.0 - code) / (127.0 - curve_fine[curve_points - 1]);
    return curve_at(code) - bowed_ps(b, code);
  endfunction

  // Period at a band and fine code, prop off, at the mean of both pol
  function automatic real code_ps(input int b, input real code);
    return fast_ps[b] + fine_gain * (bowed_ps(b, code) + correction_ps(b, code) - fast_ps[b]);
  endfunction

  // Period for the present codes, die temperature, supply offset and plate sag. The file
  // gives the drift at the running code as a relative tempco and an absolute pushing, so
  // both act on the frequency, and the sag speeds it up as a fraction.
  real period_ps;

  always @(band or fine or prop or pol or period_scale or fine_gain or temperature_c or supply_mv or sag_ppm or loaded)
    if (loaded && !$isunknown(band)) begin
      real t, frequency_mhz;
      t = code_ps(band, $countones(fine)) + (pol === 1'b1 ? 0.5 : -0.5) * pol_step_ps;
      for (int k = 0; k < 3; k++) if (prop[k] === 1'b1) t += fine_gain * prop_step_ps[k];
      frequency_mhz = 1.0e6 / t * (1.0 + 1.0e-6 * (tempco_ppm_per_c * (temperature_c - temp_c) + sag_ppm))
                      + pushing_mhz_per_mv * supply_mv;
      if (frequency_mhz <= 0.0)
        $fatal(1, "no DCO frequency at %.1f C and %.3f mV off the supply", temperature_c, supply_mv);
      period_ps = 1.0e6 / frequency_mhz * period_scale;
    end

  // Retime passes run_req on a reference rise. The characterisation has no delay for
  // it, so run rises with the reference edge itself.
  initial begin
    run = 1'b0;
    tcr = 1'b0;
    fb = 1'b0;
    early = 1'b0;
  end

  always @(posedge ref_clk) run <= (run_req === 1'b1);

  // Ring and counters. The counters load N - m at run's rise and count DCO tap rises
  // from the first one, start_ps after run. A code change reaches the ring at its next
  // tap rise, up to a period late, which costs under 0.1 ps of phase for a fine unit.
  int count;
  int modulus;

  always begin : oscillator
    wait (run === 1'b1 && loaded);
    count = 0;
    modulus = 3 * int'(p) + int'(s) + extra_edges[pol];
    #(start_ps[pol === 1'b1]);
    while (run === 1'b1) begin
      count++;
      if (count >= modulus) begin
        count = 0;
        modulus = 3 * int'(p) + int'(s);
        tcr <= #(tcr_delay_ps) 1'b1;
        tcr <= #(tcr_delay_ps + 3.0 * period_ps) 1'b0;
        fb <= #(div_delay_ps) 1'b1;
      end
      #(period_ps);
    end
    wait (run !== 1'b1);
  end

  // fb is reset by the reference's falling edge
  always @(negedge ref_clk) fb <= 1'b0;

  // Detector. Each decision waits a little past the reference edge, so an fb edge that
  // the noise moves ahead of the reference is seen, then settles tcq after the edge.
  realtime fb_rise = -1.0e15;
  realtime ref_fall = -1.0e15;

  always @(posedge fb) fb_rise = $realtime;
  always @(negedge ref_clk) ref_fall = $realtime;

  always @(posedge ref_clk) if (loaded) begin
    realtime edge_time;
    real noise, lookahead;
    logic decision;
    edge_time = $realtime;
    noise = noise_ps * $dist_normal(seed, 0, 1000000) / 1.0e6;
    lookahead = 6.0 * noise_ps + (bbpd_offset_ps < 0.0 ? -bbpd_offset_ps : bbpd_offset_ps) + 2.0;
    #(lookahead);
    decision = (fb_rise > ref_fall) && (fb_rise - edge_time < noise - bbpd_offset_ps);
    early <= #((bbpd_tcq_ps > lookahead) ? bbpd_tcq_ps - lookahead : 0.0) decision;
  end
endmodule
