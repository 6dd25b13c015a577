// ----------------------------------------------------------------------------
// model_frames.sv : sequencer and model run through a frame schedule
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

// The schedule holds one line per frame: sensor dC in fF, TEST, SINGLE_STEP
// and the signed trim code. The record has the columns of the channel
// benches' frame record, so the same measurement code reads both.
module model_frames;

  localparam real HALF_PERIOD = 31.25;
  localparam int  MAX_FRAMES  = 256;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       test = 1'b0;
  logic       single_step = 1'b0;
  logic [4:0] trim = 5'd0;
  logic       rst, ph1, ph1n, ph2, exc_en, testp, testn, valid;
  logic [3:0] trimp, trimn;
  real        dc_ff = 0.0;
  real        outp, outn;

  always #(HALF_PERIOD) clk = ~clk;

  sequencer seq (
    .clk, .rst_n, .test, .single_step, .trim,
    .rst, .ph1, .ph1n, .ph2, .exc_en, .trimp, .trimn, .testp, .testn, .valid
  );

  linosa_model model (
    .rst, .ph1, .ph1n, .ph2, .exc_en, .trimp, .trimn, .testp, .testn,
    .dc_ff, .outp, .outn
  );

  // --------------------------------------------------------------------------
  // Schedule
  // --------------------------------------------------------------------------
  real        plan_dc   [MAX_FRAMES];
  logic       plan_test [MAX_FRAMES];
  logic       plan_step [MAX_FRAMES];
  int         plan_code [MAX_FRAMES];
  int         frames = 0;

  function automatic logic [4:0] pins(int code);
    return (code < 0) ? {1'b1, 4'(-code)} : {1'b0, 4'(code)};
  endfunction

  task automatic read_schedule(string path);
    int  file, count, t, s, c;
    real d;
    string line;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model_frames: cannot open schedule %s", path);
    while ($fgets(line, file) > 0) begin
      if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
      count = $sscanf(line, "%f %d %d %d", d, t, s, c);
      if (count != 4 || t < 0 || t > 1 || s < 0 || s > 1 || c < -15 || c > 15)
        $fatal(1, "model_frames: schedule line \"%s\" is not dC, TEST, SINGLE_STEP and a code", line);
      if (frames == MAX_FRAMES) $fatal(1, "model_frames: more than %0d frames", MAX_FRAMES);
      plan_dc[frames] = d;  plan_test[frames] = t;
      plan_step[frames] = s;  plan_code[frames] = c;
      frames++;
    end
    $fclose(file);
    if (frames == 0) $fatal(1, "model_frames: schedule %s has no frames", path);
  endtask

  task automatic set_pins(int k);
    test        = plan_test[k];
    single_step = plan_step[k];
    trim        = pins(plan_code[k]);
  endtask

  // --------------------------------------------------------------------------
  // Run
  // --------------------------------------------------------------------------
  // Pins for frame k are set in cycle 63 of frame k - 1, and the sensor in
  // RST of frame k, as the channel benches do.
  initial begin
    string schedule, record;
    int    out;
    if (!$value$plusargs("schedule=%s", schedule)) $fatal(1, "model_frames: no +schedule=");
    if (!$value$plusargs("record=%s", record))     $fatal(1, "model_frames: no +record=");
    read_schedule(schedule);
    out = $fopen(record, "w");
    if (out == 0) $fatal(1, "model_frames: cannot write %s", record);
    $fdisplay(out, "# frame t_ns vod voc test trim dc_ff");

    set_pins(0);
    dc_ff = plan_dc[0];
    #(200.0) rst_n = 1'b1;

    for (int k = 0; k < frames; k++) begin
      if (k > 0) begin
        @(posedge rst);
        dc_ff = plan_dc[k];
      end
      @(negedge valid);
      $fdisplay(out, "%0d %.6f %.9g %.9g %0d %0d %.9g", k, $realtime, model.vod_now(),
                0.5 * model.vdd, plan_test[k], plan_code[k], plan_dc[k]);
      if (k + 1 < frames) set_pins(k + 1);
    end
    $fclose(out);
    $finish(0);
  end

  initial begin
    #(1000.0 * 4.0 * (MAX_FRAMES + 2));
    $fatal(1, "model_frames: the frames did not finish");
  end

endmodule
