// ----------------------------------------------------------------------------
// linosa_model.sv : real-number model of the LINOSA channel
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

// Every node voltage is a differential one, side P minus side N, taken from
// its reference (VCMI at X, B and H, VCMO at O). O is the output that feeds
// back to its own side's X, so the P side's O is OUTN and vod = -o. The
// output common mode is held at VCMO.
module linosa_model (
  input  logic       rst,
  input  logic       ph1,
  input  logic       ph1n,
  input  logic       ph2,
  input  logic       exc_en,
  input  logic [3:0] trimp,
  input  logic [3:0] trimn,
  input  logic       testp,
  input  logic       testn,
  input  real        dc_ff,
  output real        outp,
  output real        outn
);

  // --------------------------------------------------------------------------
  // Parameters
  // --------------------------------------------------------------------------
  // Defaults are the values that the model bench takes at tt from its block
  // runs and the extracted netlist; the bench passes every one at its corner.
  real vdd        = 1.2;      // V
  real a0_db      = 57.9;     // differential DC gain at the output CM level
  real a_fs_db    = 55.4;     // the same at vod = fs_vod_v
  real fs_vod_v   = 0.5;      // V, differential
  real swing_v    = 1.04;     // V, differential open-loop limit
  real tau2_ns    = 75.6;     // PH2 loop, 1/(2 pi f_c)
  real tau1_ns    = 11.6;     // PH1N loop
  real sc_step_mv = -0.025;   // differential step of B as S_C opens
  real cmin_db    = 31.3;     // DC loop gain of the input common-mode loop
  real cf_ff      = 265.6;
  real cosa_ff    = 2009.6;
  real ch_ff      = 504.1;
  real cb_ff      = 70.0;     // input pair gate and wiring at B, per side
  real cl_ff      = 700.0;    // next stage, CMFB and wiring at O, per side
  real c0_ff      = 900.0;    // sensor rest capacitance
  real cpar_ff    = 2500.0;   // parasitic capacitance of each input
  real ccm_ff     = 900.1;
  real ctrim_ff   = 3.21;     // one trim unit
  real ct_ff      = 43.95;
  real cxo_ff     = 900.0;    // C_IC, sensing units, switches and wiring at X
  real cx, cxe, k;

  function automatic real take(string name, real value);
    real given;
    if ($value$plusargs({name, "=%f"}, given)) value = given;
    $display("model %s = %g", name, value);
    return value;
  endfunction

  initial begin
    vdd        = take("vdd", vdd);
    a0_db      = take("a0_db", a0_db);
    a_fs_db    = take("a_fs_db", a_fs_db);
    fs_vod_v   = take("fs_vod_v", fs_vod_v);
    swing_v    = take("swing_v", swing_v);
    tau2_ns    = take("tau2_ns", tau2_ns);
    tau1_ns    = take("tau1_ns", tau1_ns);
    sc_step_mv = take("sc_step_mv", sc_step_mv);
    cmin_db    = take("cmin_db", cmin_db);
    cf_ff      = take("cf_ff", cf_ff);
    cosa_ff    = take("cosa_ff", cosa_ff);
    ch_ff      = take("ch_ff", ch_ff);
    cb_ff      = take("cb_ff", cb_ff);
    cl_ff      = take("cl_ff", cl_ff);
    c0_ff      = take("c0_ff", c0_ff);
    cpar_ff    = take("cpar_ff", cpar_ff);
    ccm_ff     = take("ccm_ff", ccm_ff);
    ctrim_ff   = take("ctrim_ff", ctrim_ff);
    ct_ff      = take("ct_ff", ct_ff);
    cxo_ff     = take("cxo_ff", cxo_ff);
    if (a0_db <= 0 || tau2_ns <= 0 || tau1_ns <= 0 || cf_ff <= 0 || fs_vod_v <= 0)
      $fatal(1, "model: gain, time constants, C_F and full scale must be positive");
    cx  = c0_ff + cpar_ff + ccm_ff + 15.0 * ctrim_ff + ct_ff + cxo_ff;
    k   = cosa_ff / (cosa_ff + cb_ff);
    cxe = cx + cosa_ff * cb_ff / (cosa_ff + cb_ff);
  end

  // --------------------------------------------------------------------------
  // Node state
  // --------------------------------------------------------------------------
  // Charges in fF*V of the floating nodes: qx at X (with C_F reset when X
  // was released), qb at B, qh at H's plate of C_H, qf on C_F while F
  // floats. cm_ref is plate_cm when X was released, xcm the X common mode
  // since. cx is the capacitance from X to fixed levels, cxe the same with
  // C_OSA in series with the OTA input.
  real x = 0.0, b = 0.0, o = 0.0, h = 0.0;
  real qx = 0.0, qb = 0.0, qh = 0.0, qf = 0.0, cm_ref = 0.0, xcm = 0.0;
  real dc = 0.0;

  // --------------------------------------------------------------------------
  // OTA
  // --------------------------------------------------------------------------
  // The incremental gain falls as A0/(1 + (o/vk)^2), which meets a_fs_db at
  // fs_vod_v, so the input that holds o is g(o) = (o + o^3/(3 vk^2))/A0.
  function automatic real a0();
    return 10.0 ** (a0_db / 20.0);
  endfunction

  function automatic real inv_vk2();
    real ratio = 10.0 ** ((a0_db - a_fs_db) / 20.0);
    return (ratio > 1.0) ? (ratio - 1.0) / (fs_vod_v * fs_vod_v) : 0.0;
  endfunction

  function automatic real g(real o);
    return (o + o * o * o * inv_vk2() / 3.0) / a0();
  endfunction

  function automatic real dg(real o);
    return (1.0 + o * o * inv_vk2()) / a0();
  endfunction

  // Root of g(o) + slope*o + offset = 0 by Newton's method
  function automatic real solve_o(real slope, real offset);
    real o = -offset / (slope + 1.0 / a0());
    for (int i = 0; i < 40; i++)
      o = o - (g(o) + slope * o + offset) / (dg(o) + slope);
    return o;
  endfunction

  // Open loop with B held: the output that b asks for, within the swing
  function automatic real open_loop(real b);
    real o = solve_o(0.0, b);
    if (o >  swing_v) o =  swing_v;
    if (o < -swing_v) o = -swing_v;
    return o;
  endfunction

  // --------------------------------------------------------------------------
  // Driven plates at X
  // --------------------------------------------------------------------------
  // Sensor on EXC, C_CM on its complement, trim and test plates on their
  // drives. plate_diff is the charge sum of side P minus side N, plate_cm
  // the mean of the sides, both in fF*V.

  function automatic real trim_ff(logic [3:0] code);
    return ctrim_ff * code;
  endfunction

  function automatic real plate_diff();
    real e   = exc_en ? vdd : 0.0;
    real sum = 2.0 * dc * e;
    sum += (trim_ff(trimp) - trim_ff(trimn)) * vdd;
    sum += ct_ff * vdd * ((testp ? 1.0 : 0.0) - (testn ? 1.0 : 0.0));
    return sum;
  endfunction

  function automatic real plate_cm();
    real e   = exc_en ? vdd : 0.0;
    real sum = c0_ff * e + ccm_ff * (vdd - e);
    sum += 0.5 * (trim_ff(trimp) + trim_ff(trimn)) * vdd;
    sum += 0.5 * ct_ff * vdd * ((testp ? 1.0 : 0.0) + (testn ? 1.0 : 0.0));
    return sum;
  endfunction

  // Closed loop: o settles from o_start to o_end with time constant tau
  // from t_start, and every other node follows o linearly. loop is the
  // configuration that settles (none, PH1N or PH2).
  typedef enum {NONE, CALIBRATE, TRANSFER} loop_t;
  loop_t   loop = NONE;
  real     o_start, o_end, tau;
  realtime t_start;

  // Input common-mode loop: X common mode left by the plates' charge,
  // divided by the loop gain; the sensor's dC turns it into a differential
  // charge, because its plates see EXC minus that common mode.
  function automatic real driven();
    xcm = (plate_cm() - cm_ref) / ((cxe + cf_ff) * (1.0 + 10.0 ** (cmin_db / 20.0)));
    return plate_diff() - 2.0 * dc * xcm;
  endfunction

  // --------------------------------------------------------------------------
  // Configurations
  // --------------------------------------------------------------------------
  // X floating with C_F from O (PH2): X and B from the conserved charges
  function automatic void ph2_nodes();
    x = (qx + driven() + k * qb + cf_ff * o) / (cxe + cf_ff);
    b = (qb + cosa_ff * x) / (cosa_ff + cb_ff);
  endfunction

  // X floating with F open (gaps)
  function automatic void gap_nodes();
    x = (qx - qf + driven() + k * qb) / cxe;
    b = (qb + cosa_ff * x) / (cosa_ff + cb_ff);
    o = open_loop(b);
    h = o + qh / ch_ff;
  endfunction

  // X held at VCMI, B and H floating
  function automatic void held_nodes();
    x = 0.0;
    b = qb / (cosa_ff + cb_ff);
    o = open_loop(b);
    h = o + qh / ch_ff;
  endfunction

  // A closed loop settles from first toward last with time_constant
  function automatic void settle(loop_t kind, real first, real last, real time_constant);
    o_start = first;
    o_end   = last;
    tau     = time_constant;
    t_start = $realtime;
    loop    = kind;
    advance();
  endfunction

  // PH2 starts or a plate moves in it: the OTA cannot move O at once, so
  // O's charge is kept for the start; the end is the DC solution.
  function automatic void ph2_start(real q_o);
    real share = cf_ff / (cxe + cf_ff);
    real rest  = qx + driven() + k * qb;
    settle(TRANSFER,
           (q_o + share * rest) / (cl_ff + ch_ff + cf_ff * (1.0 - share)),
           solve_o(k * share, (qb + cosa_ff * rest / (cxe + cf_ff)) / (cosa_ff + cb_ff)),
           tau2_ns);
  endfunction

  // X held, B and H joined through S_C (PH1N): B from their joint charge
  function automatic void ph1n_nodes();
    b = (qb + qh + ch_ff * o) / (cosa_ff + cb_ff + ch_ff);
    h = b;
  endfunction

  // PH1N joins B and H: the loop through C_H holds O near its last PH2 level
  function automatic void ph1n_start();
    real cj  = cosa_ff + cb_ff + ch_ff;
    real q   = qb + qh;
    real q_o = cl_ff * o + ch_ff * (o - h);
    settle(CALIBRATE,
           (q_o + ch_ff * q / cj) / (cl_ff + ch_ff - ch_ff * ch_ff / cj),
           solve_o(ch_ff / cj, q / cj),
           tau1_ns);
  endfunction

  function automatic void advance();
    if (loop == NONE) return;
    o = o_end + (o_start - o_end) * $exp(-($realtime - t_start) / tau);
    if (loop == CALIBRATE) ph1n_nodes();
    else                   ph2_nodes();
  endfunction

  // --------------------------------------------------------------------------
  // Phase events
  // --------------------------------------------------------------------------
  // Edges that share a clock edge are taken together, switches opening
  // first, then the plates, then switches closing.
  logic       last_rst = 1, last_ph1 = 0, last_ph1n = 0, last_ph2 = 0;
  logic       last_exc = 0, last_testp = 0, last_testn = 0;
  logic [3:0] last_trimp = 0, last_trimn = 0;
  bit         pending = 0;

  always @(rst or ph1 or ph1n or ph2 or exc_en or trimp or trimn or testp or testn or dc_ff)
    if (!pending) begin
      pending = 1;
      #0.001;
      pending = 0;
      step_events();
    end

  function automatic void step_events();
    bit plates;
    advance();

    // switches opening
    if (last_ph1n && !ph1n) begin
      loop = NONE;
      qh = ch_ff * (b - o);
      b  = b + 1e-3 * sc_step_mv;
      qb = (cosa_ff + cb_ff) * b - cosa_ff * x;
      held_nodes();
    end
    if (last_ph2 && !ph2) begin
      loop = NONE;
      qh = -ch_ff * o;
      qf = cf_ff * (x - o);
      gap_nodes();
    end
    if (last_ph1 && !ph1) begin
      cm_ref = plate_cm();
      qx = -cosa_ff * b - plate_diff();
      qf = 0.0;
      gap_nodes();
    end
    if (last_rst && !rst) begin
      qb = 0.0;
      qh = 0.0;
      held_nodes();
    end

    // plates and sensor
    plates = (exc_en !== last_exc) || (trimp !== last_trimp) || (trimn !== last_trimn)
             || (testp !== last_testp) || (testn !== last_testn) || (dc_ff != dc);
    dc = dc_ff;
    if (plates && !ph1 && !rst) begin
      if (ph2 && last_ph2) ph2_start(cl_ff * o + ch_ff * o + cf_ff * (o - x));
      else if (!ph2)       gap_nodes();
    end

    // switches closing
    if (!last_rst && rst) begin
      loop = NONE;
      x  = 0.0;  b  = 0.0;  o  = 0.0;  h   = 0.0;
      qx = 0.0;  qb = 0.0;  qh = 0.0;  qf  = 0.0;  xcm = 0.0;
    end
    if (!last_ph1 && ph1 && !rst) begin
      xcm = 0.0;
      held_nodes();
    end
    if (!last_ph1n && ph1n) ph1n_start();
    if (!last_ph2 && ph2) ph2_start(cl_ff * o + ch_ff * (o - h));

    {last_rst, last_ph1, last_ph1n, last_ph2} = {rst, ph1, ph1n, ph2};
    {last_exc, last_testp, last_testn} = {exc_en, testp, testn};
    {last_trimp, last_trimn} = {trimp, trimn};
    drive_outputs();
  endfunction

  // --------------------------------------------------------------------------
  // Outputs
  // --------------------------------------------------------------------------
  function automatic real vod_now();
    advance();
    return -o;
  endfunction

  function automatic void drive_outputs();
    outp = 0.5 * vdd - 0.5 * o;
    outn = 0.5 * vdd + 0.5 * o;
  endfunction

  // Outputs follow the settling on a 2.5 ns grid, which holds every clock
  // edge of the 62.5 ns period; vod_now() gives the exact value at any time.
  always begin
    #2.5;
    if (loop != NONE) begin
      advance();
      drive_outputs();
    end
  end

endmodule
