// ----------------------------------------------------------------------------
// tb_sequencer.sv : self-checking testbench of the sequencer and model
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_sequencer;

  localparam real HALF_PERIOD = 31.25;
  localparam int  MAX_REPORTS = 20;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       test;
  logic       single_step;
  logic [4:0] trim;

  logic       rst, ph1, ph1n, ph2, exc_en, testp, testn, valid;
  logic [3:0] trimp, trimn;
  logic [15:0] observed;
  real        dc_ff = 0.0;
  real        outp, outn;

  int failures        = 0;
  int unknown_outputs = 0;
  int reports         = 0;
  bit checking        = 0;

  always #(HALF_PERIOD) clk = ~clk;

  sequencer dut (
    .clk, .rst_n, .test, .single_step, .trim,
    .rst, .ph1, .ph1n, .ph2, .exc_en, .trimp, .trimn, .testp, .testn, .valid
  );

  linosa_model model (
    .rst, .ph1, .ph1n, .ph2, .exc_en, .trimp, .trimn, .testp, .testn,
    .dc_ff, .outp, .outn
  );

  assign observed = {rst, ph1, ph1n, ph2, exc_en, trimp, trimn, testp, testn, valid};

  // --------------------------------------------------------------------------
  // Bench sensor
  // --------------------------------------------------------------------------
  // A new dC is set in RST of every frame, as the channel benches set it. It
  // steps through -55 to +55 fF in 5 fF steps, and moves by at least 35 fF
  // from one frame to the next, unless a case asks for a value of its own.
  int  sensor_frame    = 0;
  bit  sensor_directed = 0;
  real sensor_next_ff  = 0.0;

  always @(posedge rst) begin
    dc_ff = sensor_directed ? sensor_next_ff : 5.0 * ((7 * sensor_frame) % 23) - 55.0;
    sensor_frame++;
  end

  // --------------------------------------------------------------------------
  // Frame table
  // --------------------------------------------------------------------------
  // Bits per cycle: rst, ph1, ph1n, ph2, excitation before the test and trim
  // gating, valid. Built row by row from the frame timing table.
  logic [5:0] frame_table [2][64];

  function automatic void build_table();
    for (int single = 0; single < 2; single++) begin
      for (int c = 0; c < 64; c++) frame_table[single][c] = 6'b0;
      for (int c = 1; c <= 3; c++) frame_table[single][c][5] = 1'b1;
      for (int k = 0; k < 3; k++) begin
        int s = 4 + 20 * k;
        for (int c = s; c <= s + 5; c++)  frame_table[single][c][4] = 1'b1;
        for (int c = s + 2; c <= s + 4; c++) frame_table[single][c][3] = 1'b1;
        for (int c = s + 7; c <= s + 18; c++) frame_table[single][c][2] = 1'b1;
        for (int c = s + 7; c <= s + 19; c++) frame_table[single][c][1] = 1'b1;
        if (k > 0) frame_table[single][s][1] = 1'b1;
      end
      frame_table[single][63][2] = 1'b1;
      frame_table[single][62][0] = 1'b1;
    end

    // Single step: steps 0 and 1 stay in reset, and step 2 starts with the
    // excitation low as step 0 does.
    for (int c = 1; c <= 43; c++) frame_table[1][c] = 6'b100000;
    frame_table[1][44][1] = 1'b0;
  endfunction

  function automatic logic [15:0] expected_word(int c, bit single, bit test_mode,
                                                bit polarity, logic [4:0] code);
    logic [5:0] row;
    logic       excite, drive;
    logic [3:0] trim_p, trim_n;
    logic       test_p, test_n;

    row    = frame_table[single][c];
    excite = row[1];
    drive  = excite && !test_mode;
    trim_p = (drive && code[4] == 1'b0) ? code[3:0] : 4'b0;
    trim_n = (drive && code[4] == 1'b1) ? code[3:0] : 4'b0;
    test_p = test_mode && (polarity ? !excite : excite);
    test_n = test_mode && (polarity ? excite : !excite);
    return {row[5:2], drive, trim_p, trim_n, test_p, test_n, row[0]};
  endfunction

  localparam logic [15:0] RESET_WORD = 16'b1000_0000_0000_0000;

  // --------------------------------------------------------------------------
  // Reference model
  // --------------------------------------------------------------------------
  int          model_cycle   = 63;
  int          release_edges = 0;
  bit          model_running = 0;
  bit          model_single  = 0;
  bit          model_test    = 0;
  bit          model_pol     = 0;
  logic [4:0]  model_trim    = 5'b0;
  int          frame_count   = 0;
  logic [15:0] expected      = RESET_WORD;

  always @(negedge rst_n) begin
    model_cycle   = 63;
    release_edges = 0;
    model_running = 0;
    model_single  = 0;
    model_test    = 0;
    model_pol     = 0;
    model_trim    = 5'b0;
    expected      = RESET_WORD;
  end

  always @(posedge clk) begin
    if (rst_n === 1'b1) begin
      if (release_edges < 2) begin
        release_edges++;
      end else begin
        model_running = 1;
        model_cycle   = (model_cycle + 1) % 64;
        if (model_cycle == 0) begin
          model_pol    = (test && model_test) ? !model_pol : 1'b0;
          model_test   = test;
          model_single = single_step;
          model_trim   = trim;
          frame_count++;
        end
        expected = expected_word(model_cycle, model_single, model_test,
                                 model_pol, model_trim);
      end
    end
  end

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------
  function automatic int count_unknown(logic [15:0] word);
    int n = 0;
    for (int b = 0; b < 16; b++)
      if (word[b] === 1'bx || word[b] === 1'bz) n++;
    return n;
  endfunction

  task automatic fail(string what);
    failures++;
    if (reports < MAX_REPORTS) begin
      $display("mismatch at %0t, cycle %0d: %s", $time, model_cycle, what);
      reports++;
    end
  endtask

  function automatic bit is_number(real value);
    return value == value && value - value == 0.0;
  endfunction

  task automatic compare(string where);
    int unknown = count_unknown(observed) + !is_number(outp) + !is_number(outn);
    unknown_outputs += unknown;
    if (observed !== expected)
      fail($sformatf("%s, outputs %b, expected %b", where, observed, expected));
  endtask

  always @(negedge clk)
    if (checking) compare("mid-cycle");

  // Every output comes from a flip-flop, so it may move only on a rising
  // clock edge or on the fall of rst_n.
  realtime last_edge = 0;
  realtime last_reset_fall = -1;
  always @(posedge clk) last_edge = $realtime;
  always @(negedge rst_n) last_reset_fall = $realtime;
  always @(observed)
    if (checking && $realtime != last_edge && $realtime != last_reset_fall)
      fail("output moved between clock edges");

  // No switch output may move at the edge that ends VALID.
  logic [14:0] before_sample;
  bit          sampling_edge = 0;
  always @(posedge clk) begin
    sampling_edge = checking && valid === 1'b1;
    before_sample = observed[15:1];
    if (sampling_edge) begin
      #1;
      if (rst_n === 1'b1 && observed[15:1] !== before_sample)
        fail("output moved at the sampling edge");
    end
  end

  // --------------------------------------------------------------------------
  // Output at the sampling edge
  // --------------------------------------------------------------------------
  // The ideal of a frame uses the pins that the reference model took in
  // cycle 0 rather than the sequencer's registers, so that a pin registered
  // late or on the wrong side still shows at the output.
  int output_checks [2][2];
  int polarity_checks [2];
  int output_misses = 0;
  real worst_error = 0.0;
  real error_limit = 0.0;

  function automatic real ideal_vod(bit test_mode, bit polarity, logic [4:0] code, real dc);
    real charge;
    if (test_mode)
      charge = (polarity ? -2.0 : 2.0) * model.ct_ff * model.vdd;
    else
      charge = 2.0 * dc * model.vdd
               + (code[4] ? -1.0 : 1.0) * code[3:0] * model.ctrim_ff * model.vdd;
    return charge / model.cf_ff;
  endfunction

  // Gain of a single step, 1 - 1/(1 + A*beta) with beta of the PH2 loop.
  // The model's OTA holds an output v with the input (v + v^3/(3 vk^2))/A0,
  // so A is its large-signal gain at the frame's output level.
  function automatic real one_step_gain(real level);
    real cx, cxe, beta, gain, inv_vk2;
    cx   = model.c0_ff + model.cpar_ff + model.ccm_ff + 15.0 * model.ctrim_ff
           + model.ct_ff + model.cxo_ff;
    cxe  = cx + model.cosa_ff * model.cb_ff / (model.cosa_ff + model.cb_ff);
    beta = model.cosa_ff / (model.cosa_ff + model.cb_ff) * model.cf_ff / (cxe + model.cf_ff);
    inv_vk2 = (10.0 ** ((model.a0_db - model.a_fs_db) / 20.0) - 1.0)
              / (model.fs_vod_v * model.fs_vod_v);
    if (inv_vk2 < 0.0) inv_vk2 = 0.0;
    gain = 10.0 ** (model.a0_db / 20.0) / (1.0 + level * level * inv_vk2 / 3.0);
    return 1.0 - 1.0 / (1.0 + gain * beta);
  endfunction

  task automatic check_sample();
    real vod, wanted;
    vod    = model.vod_now();
    wanted = ideal_vod(model_test, model_pol, model_trim, dc_ff);
    if (model_single) wanted *= one_step_gain(wanted);
    error_limit = 0.005 * 2.0 * model.vdd * 55.0 / model.cf_ff;
    output_checks[model_test][model_single]++;
    if (model_test) polarity_checks[model_pol]++;
    if (vod - wanted > worst_error) worst_error = vod - wanted;
    if (wanted - vod > worst_error) worst_error = wanted - vod;
    if (!is_number(vod - wanted))   worst_error = vod - wanted;
    if (!(vod - wanted <= error_limit && wanted - vod <= error_limit)) begin
      output_misses++;
      fail($sformatf("vod %.2f mV, expected %.2f mV (test %b, single step %b, trim %b, dC %.0f fF)",
                     1e3 * vod, 1e3 * wanted, model_test, model_single, model_trim, dc_ff));
    end
  endtask

  always @(negedge valid)
    if (checking && rst_n === 1'b1 && model_running) check_sample();

  // --------------------------------------------------------------------------
  // Order rules of a step
  // --------------------------------------------------------------------------
  // Checked edge by edge on the outputs alone, apart from the frame table, so
  // that a table and an RTL changed together in the same wrong way still fail.
  // Counts are whole cycles that a level has held before the edge.
  int ph1_high = 0, ph1_low = 0, ph1n_low = 0, ph2_low = 0;
  logic [15:0] before_edge;

  always @(posedge clk) begin
    before_edge = observed;
    #1;
    if (checking && rst_n === 1'b1 && model_running) begin
      // PH1N edges move nothing else
      if (observed[13] !== before_edge[13]
          && {observed[15:14], observed[12:1]} !== {before_edge[15:14], before_edge[12:1]})
        fail("a plate or phase moved on a PH1N edge");

      // PH1N rises after two cycles of PH1, and one cycle of PH1 follows it
      if (observed[13] && !before_edge[13] && !(observed[14] && ph1_high >= 2))
        fail("PH1N rose less than two cycles into PH1");
      if (!observed[14] && before_edge[14] && ph1n_low < 1)
        fail("PH1 fell less than one cycle after PH1N");

      // one gap cycle each way between PH1 and PH2
      if (observed[12] && !before_edge[12] && ph1_low < 1)
        fail("PH2 rose without a gap cycle after PH1");
      if (observed[14] && !before_edge[14] && ph2_low < 1)
        fail("PH1 rose without a gap cycle after PH2");

      // excitation rises with PH2, and falls one cycle into PH1 or at the
      // end of the frame
      if (!model_test) begin
        if (observed[12] && !before_edge[12] && !(observed[11] && !before_edge[11]))
          fail("excitation did not rise with PH2");
        if (before_edge[11] && !observed[11] && model_cycle != 0
            && !(before_edge[14] && observed[14] && ph1_high == 1))
          fail("excitation fell outside the second cycle of PH1");
      end
    end

    ph1_high = observed[14] ? ph1_high + 1 : 0;
    ph1_low  = observed[14] ? 0 : ph1_low + 1;
    ph1n_low = observed[13] ? 0 : ph1n_low + 1;
    ph2_low  = observed[12] ? 0 : ph2_low + 1;
  end

  // --------------------------------------------------------------------------
  // Stimulus helpers
  // --------------------------------------------------------------------------
  task automatic go_to_cycle(int c);
    do @(negedge clk); while (!(model_running && model_cycle == c));
  endtask

  task automatic run_frames(int n);
    repeat (n) go_to_cycle(63);
  endtask

  task automatic set_pins(bit t, bit s, logic [4:0] code);
    test        = t;
    single_step = s;
    trim        = code;
  endtask

  // Direct check of one output in the current cycle, apart from the model.
  task automatic expect_bit(string name, logic value, logic wanted);
    if (value !== wanted)
      fail($sformatf("%s is %b, expected %b", name, value, wanted));
  endtask

  // --------------------------------------------------------------------------
  // Cases
  // --------------------------------------------------------------------------
  logic [4:0] trim_codes [6] = '{5'b00001, 5'b01010, 5'b01111, 5'b10101, 5'b11111, 5'b10000};

  task automatic case_normal();
    set_pins(0, 0, 5'b00000);
    run_frames(2);
    go_to_cycle(4);   expect_bit("exc_en, step 0 start", exc_en, 0);
    go_to_cycle(24);  expect_bit("exc_en, step 1 start", exc_en, 1);
    go_to_cycle(62);  expect_bit("valid", valid, 1);
    go_to_cycle(63);  expect_bit("ph2, cycle 63", ph2, 1);
    foreach (trim_codes[i]) begin
      set_pins(0, 0, trim_codes[i]);
      run_frames(2);
    end
  endtask

  task automatic case_single_step();
    set_pins(0, 1, 5'b00110);
    run_frames(2);
    go_to_cycle(43);  expect_bit("rst, single step", rst, 1);
    go_to_cycle(44);  expect_bit("exc_en, single step start", exc_en, 0);
                      expect_bit("ph1, single step start", ph1, 1);
    set_pins(1, 1, 5'b10110);
    run_frames(3);
  endtask

  task automatic case_test_mode();
    set_pins(0, 0, 5'b00000);
    run_frames(1);
    set_pins(1, 0, 5'b00000);
    go_to_cycle(14);  expect_bit("testp, first test frame", testp, 1);
                      expect_bit("testn, first test frame", testn, 0);
    go_to_cycle(63);
    go_to_cycle(14);  expect_bit("testp, second test frame", testp, 0);
                      expect_bit("testn, second test frame", testn, 1);
    run_frames(4);
  endtask

  task automatic case_test_full_trim();
    set_pins(1, 0, 5'b01111);
    run_frames(3);
    set_pins(1, 0, 5'b11111);
    run_frames(3);
    set_pins(1, 1, 5'b01111);
    run_frames(2);
  endtask

  // Full dC with full trim of the same sign gives the largest outputs, where
  // the OTA gain has fallen most.
  task automatic case_full_scale();
    for (int i = 0; i < 4; i++) begin
      go_to_cycle(63);
      set_pins(0, i < 2, (i % 2) ? 5'b11111 : 5'b01111);
      sensor_next_ff  = (i % 2) ? -55.0 : 55.0;
      sensor_directed = 1;
    end
    go_to_cycle(63);
    sensor_directed = 0;
    set_pins(0, 0, 5'b00000);
  endtask

  // Every pin moves at once, in each cycle of a frame in turn. The reference
  // model applies the new pins from the next frame only.
  task automatic case_pin_changes();
    for (int c = 0; c < 64; c++) begin
      set_pins(0, 0, 5'b00101);
      run_frames(1);
      go_to_cycle(c);
      set_pins(1, 1, 5'b11010);
      go_to_cycle(c);
      set_pins(0, 0, 5'b01011);
      go_to_cycle(c);
      set_pins(0, 1, 5'b10011);
      go_to_cycle(c);
    end
    run_frames(1);
  endtask

  task automatic case_reset_mid_frame();
    int cycles [5] = '{2, 9, 30, 57, 62};
    set_pins(0, 0, 5'b01001);
    foreach (cycles[i]) begin
      run_frames(1);
      go_to_cycle(cycles[i]);
      #(7.3);
      rst_n = 1'b0;
      #(1.0);
      compare("reset asserted");
      repeat (3) @(negedge clk);
      #(11.9);
      rst_n = 1'b1;
      @(posedge clk); #1 compare("first edge after release");
      @(posedge clk); #1 compare("second edge after release");
      run_frames(2);
    end

    // Short pulse inside one cycle.
    go_to_cycle(50);
    #(5.0) rst_n = 1'b0;
    #(3.0) rst_n = 1'b1;
    run_frames(2);
  endtask

  // New pins at every falling clock edge, so that every frame runs on the
  // setting of its own cycle 0 while the pins keep moving under it.
  task automatic case_pin_churn(int frames);
    int seed = 19;
    repeat (64 * frames) begin
      @(negedge clk);
      set_pins($random(seed) & 1, $random(seed) & 1, 5'($random(seed)));
    end
    @(negedge clk);
    set_pins(0, 0, 5'b00000);
    run_frames(1);
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------
  initial begin
    $timeformat(-9, 1, " ns", 0);
    build_table();
    set_pins(0, 0, 5'b00000);
    rst_n = 1'b0;
    #(1.0);
    checking = 1;
    compare("power-up reset");
    #(200.0);
    rst_n = 1'b1;

    case_normal();
    case_single_step();
    case_test_mode();
    case_test_full_trim();
    case_full_scale();
    case_pin_changes();
    case_pin_churn(24);
    case_reset_mid_frame();

    if (frame_count < 100) fail("too few frames ran");
    for (int t = 0; t < 2; t++)
      for (int s = 0; s < 2; s++)
        if (output_checks[t][s] == 0)
          fail($sformatf("no output check with test %0d and single step %0d", t, s));
    foreach (polarity_checks[p])
      if (polarity_checks[p] == 0) fail($sformatf("no output check of a test frame at polarity %0d", p));
    $display("output checks = %0d, misses = %0d, worst error %.3f mV of %.3f mV",
             output_checks[0][0] + output_checks[0][1] + output_checks[1][0]
             + output_checks[1][1], output_misses, 1e3 * worst_error, 1e3 * error_limit);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

  initial begin
    #(5_000_000.0);
    $display("timeout: the stimulus did not finish");
    $display("failures = %0d", failures + 1);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
