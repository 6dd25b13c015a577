// ----------------------------------------------------------------------------
// sequencer.sv : frame counter and phase generation of LINOSA
// ----------------------------------------------------------------------------
module sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       test,
  input  logic       single_step,
  input  logic [4:0] trim,
  output logic       rst,
  output logic       ph1,
  output logic       ph1n,
  output logic       ph2,
  output logic       exc_en,
  output logic [3:0] trimp,
  output logic [3:0] trimn,
  output logic       testp,
  output logic       testn,
  output logic       valid
);

  localparam int unsigned LAST_CYCLE = 63;

  // --------------------------------------------------------------------------
  // Reset release
  // --------------------------------------------------------------------------
  // Every flip-flop clears on rst_n at once, but the counter only starts two
  // edges after rst_n rises, so the release never races the clock.
  logic [1:0] release_sync;
  logic       running;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) release_sync <= 2'b00;
    else        release_sync <= {release_sync[0], 1'b1};

  assign running = release_sync[1];

  // --------------------------------------------------------------------------
  // Frame counter and pin registers
  // --------------------------------------------------------------------------
  logic [5:0] cycle;
  logic [5:0] next_cycle;
  logic       frame_start;
  logic       test_reg;
  logic       single_reg;
  logic [4:0] trim_reg;
  logic       polarity;

  logic       next_test;
  logic       next_single;
  logic [4:0] next_trim;
  logic       next_polarity;

  assign next_cycle  = (cycle == 6'(LAST_CYCLE)) ? 6'd0 : cycle + 6'd1;
  assign frame_start = (next_cycle == 6'd0);

  // The pins are taken at the edge that starts cycle 0, and the cycle 0
  // outputs are decoded from them, so a whole frame runs on one setting.
  assign next_test     = frame_start ? test        : test_reg;
  assign next_single   = frame_start ? single_step : single_reg;
  assign next_trim     = frame_start ? trim        : trim_reg;
  assign next_polarity = frame_start ? (test & test_reg & ~polarity) : polarity;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cycle      <= 6'(LAST_CYCLE);
      test_reg   <= 1'b0;
      single_reg <= 1'b0;
      trim_reg   <= 5'd0;
      polarity   <= 1'b0;
    end else if (running) begin
      cycle      <= next_cycle;
      test_reg   <= next_test;
      single_reg <= next_single;
      trim_reg   <= next_trim;
      polarity   <= next_polarity;
    end

  // --------------------------------------------------------------------------
  // Phase decode
  // --------------------------------------------------------------------------
  logic [5:0] position;
  logic [1:0] step;
  logic       step_runs;
  logic       next_rst;
  logic       next_ph1;
  logic       next_ph1n;
  logic       next_ph2;
  logic       next_excite;
  logic       next_valid;

  always_comb begin
    if (next_cycle >= 6'd44) begin
      step     = 2'd2;
      position = next_cycle - 6'd44;
    end else if (next_cycle >= 6'd24) begin
      step     = 2'd1;
      position = next_cycle - 6'd24;
    end else begin
      step     = 2'd0;
      position = next_cycle - 6'd4;
    end

    step_runs = (next_cycle >= 6'd4) && (!next_single || step == 2'd2);

    next_rst    = (next_cycle >= 6'd1 && next_cycle <= 6'd3)
                  || (next_cycle >= 6'd4 && !step_runs);
    next_ph1    = step_runs && position <= 6'd5;
    next_ph1n   = step_runs && position >= 6'd2 && position <= 6'd4;
    next_ph2    = step_runs && ((position >= 6'd7 && position <= 6'd18)
                                || (step == 2'd2 && position == 6'd19));
    next_valid  = (next_cycle == 6'd62);

    // Excitation is held over into step + 0 only behind a step that ran, so
    // the first running step starts with it low.
    next_excite = step_runs && (position >= 6'd7
                                || (position == 6'd0 && step != 2'd0 && !next_single));
  end

  // --------------------------------------------------------------------------
  // Output registers
  // --------------------------------------------------------------------------
  logic       next_exc_en;
  logic [3:0] next_trimp;
  logic [3:0] next_trimn;
  logic       next_testp;
  logic       next_testn;

  assign next_exc_en = next_excite && !next_test;
  assign next_trimp  = (next_exc_en && !next_trim[4]) ? next_trim[3:0] : 4'd0;
  assign next_trimn  = (next_exc_en &&  next_trim[4]) ? next_trim[3:0] : 4'd0;
  assign next_testp  = next_test && (next_excite ^ next_polarity);
  assign next_testn  = next_test && !(next_excite ^ next_polarity);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rst    <= 1'b1;
      ph1    <= 1'b0;
      ph1n   <= 1'b0;
      ph2    <= 1'b0;
      exc_en <= 1'b0;
      trimp  <= 4'd0;
      trimn  <= 4'd0;
      testp  <= 1'b0;
      testn  <= 1'b0;
      valid  <= 1'b0;
    end else if (running) begin
      rst    <= next_rst;
      ph1    <= next_ph1;
      ph1n   <= next_ph1n;
      ph2    <= next_ph2;
      exc_en <= next_exc_en;
      trimp  <= next_trimp;
      trimn  <= next_trimn;
      testp  <= next_testp;
      testn  <= next_testn;
      valid  <= next_valid;
    end

endmodule
