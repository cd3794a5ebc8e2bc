// Probes of the model's DCO period and detector, the plant's inputs forced in place of the logic's codes
`timescale 1ps/1fs

module model_probe_tb;
  localparam int MAX_PHASES = 32;

  havrik_model model ();

  string probe = "";
  int band = 6, fine = 64, n = 25, pol = 0;
  logic [2:0] prop_code = '0;
  realtime last_tcr, early_change = -1.0;
  real phases [0:MAX_PHASES-1];
  real phase;
  int phase_count = 0;

  always @(model.early) early_change = $realtime;

  // N DCO periods between tcr rises, for every prop code in turn
  task automatic period_probe();
    n = model.n_div;
    force model.plant.band = 5'(band);
    force model.plant.fine = (127'(1) << fine) - 127'(1);
    force model.plant.prop = prop_code;
    force model.plant.pol = 1'(pol);
    force model.plant.p = 4'(n / 3);
    force model.plant.s = 2'(n % 3);
    force model.plant.run_req = 1'b1;
    for (int code = 0; code < 8; code++) begin
      prop_code = 3'(code);
      // The count under way at the change is mixed, and the first after a start is longer
      repeat (2) @(posedge model.tcr);
      last_tcr = $realtime;
      @(posedge model.tcr);
      $display("interval = %0d %.5f %.6f", code, $realtime - last_tcr, model.plant.period_ps);
    end
  endtask

  // One fb rise at each phase (reference rise minus fb rise) around a reference rise
  task automatic detector_probe();
    realtime rise, fb_time;
    force model.plant.run_req = 1'b0;
    for (int k = 0; k < phase_count; k++) begin
      @(negedge model.ref_clk);
      rise = model.ref_rise + model.REF_PERIOD_PS;
      fb_time = rise - phases[k];
      #(fb_time - $realtime);
      model.plant.fb = 1'b1;
      #(rise + 0.25 * model.REF_PERIOD_PS - $realtime);
      $display("decision = %.5f %0d %.5f", model.ref_rise - fb_time, model.early,
               early_change > model.ref_rise ? early_change - model.ref_rise : -1.0);
    end
  endtask

  initial begin
    void'($value$plusargs("probe=%s", probe));
    void'($value$plusargs("probe_band=%d", band));
    void'($value$plusargs("probe_fine=%d", fine));
    void'($value$plusargs("probe_pol=%d", pol));
    for (int k = 0; k < MAX_PHASES; k++)
      if ($value$plusargs($sformatf("phase%0d=%%f", k), phase)) begin
        phases[k] = phase;
        phase_count = k + 1;
      end
    wait (model.mode_done);
    if (probe == "period") period_probe();
    else if (probe == "detector") detector_probe();
    else $fatal(1, "unknown probe %s", probe);
    $display("probe_done = 1");
    $finish;
  end
endmodule
