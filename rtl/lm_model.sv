// Timed real-number model of the LaunchMix macro lm_top.

`timescale 1ns / 1fs

module lm_model (
    input  var real  rf_in,
    input  var real  lo_p,
    input  var real  lo_n,
    output var real  if_out,
    input  logic [4:0] code,
    input  logic     half,
    input  logic     comp_clk,
    output logic     comp_out,
    input  logic     pd,
    input  var real  vdda,
    input  var real  vssa,
    input  var real  vddd
);

  localparam real PI = 3.14159265358979;
  localparam real VDDD_PRESENT_V = 0.9;  // lm_bias reads a lower vddd as power-down
  localparam real LO_ENVELOPE_S  = 10e-9; // averaging time of the LO gate amplitude

  // PARAMETERS
  // The built-in values serve benches that set only a few parameters, such as the logic
  // testbenches. They come from model bench runs at tt on earlier cuts of the circuit, not
  // the present one: offset_v is the first cut's, with its vref replica, and tail_a is a
  // fit to the front run alone, before the bench fitted the side current to the whole
  // path. The model bench sets every parameter at its corner. Each can be set by a plusarg
  // of its own name at time 0, or assigned hierarchically at any time.
  real step_s         = 5e-12;         // time step
  real gm_rf_s        = 19.16e-3;      // RF stage, differential current into the quad per volt at rf_in
  real eta_rf         = 0.922;         // share of that current reaching the quad at 2.45 GHz
  real tail_a         = 7.19e-3;       // side current where a quad side empties
  real tail_soft_a    = 360e-6;        // softness of a side emptying
  real lo_gate_gain   = 0.938;         // quad gate over lm_top LO pin voltage, differential, at the LO
  real lo_switch_v    = 0.103;         // quad commutation characteristic, see commutation()
  real lo_tanh_gain   = 0.691;
  real lo_rise_per_v  = 0.279;
  real z_tia_ohm      = 907.0;         // transimpedance, differential quad current to if_out, no LO loss
  real lo_loss_knee_v = 0.348;         // knee of the IF loss against differential gate amplitude
  real lo_loss_s_per_v2 = 1.037e-3;    // IF loss conductance per V^2 of gate amplitude past the knee
  real if_pole1_hz    = 47.2e6;
  real if_pole2_hz    = 286.5e6;
  real out_headroom_v = 0.117;         // highest if_out below vdda
  real out_floor_v    = 0.046;         // lowest if_out above vssa
  real out_knee_v     = 0.0145;        // softness of the output limit
  real vref_v         = 1.360;         // TIA reference
  real offset_v       = 37.9e-3;       // if_out - vref at code 10000, half low, LO running
  real dac_step_v     = 4.576e-3;      // if_out shift of one code step, LO running
  real comp_offset_v  = 0.0;
  real wake_delay_s   = 23.8e-9;       // dead time after pd falls
  real wake_bias_s    = 21.1e-9;       // bias and gain time constant
  real wake_vref_s    = 49.3e-9;       // IF DC level time constant

  // STATE
  real    t_enable;                // time pd last fell, s
  real    pole1, pole2;            // IF pole outputs, V about vref
  real    vref_level;              // TIA reference as it wakes, V
  real    lo_power;                // mean square of the gate voltage, V^2
  real    code_value;
  logic   powered;

  // MODEL FUNCTIONS
  function automatic real softplus(input real x);
    softplus = (x > 0.0) ? x + $ln(1.0 + $exp(-x)) : $ln(1.0 + $exp(x));
  endfunction

  // A side's current cannot fall below zero: smooth max(i, 0) with softness tail_soft_a
  function automatic real side_current(input real i);
    side_current = 0.5 * (i + $sqrt(i * i + tail_soft_a * tail_soft_a));
  endfunction

  // Share of the RF current steered to the IF at one gate voltage, against its value
  // with the quad fully switched (1 V across the gates)
  function automatic real commutation(input real v_gate);
    real x;
    x = v_gate / lo_switch_v;
    if (x > 20.0) x = 20.0;
    if (x < -20.0) x = -20.0;
    commutation = lo_tanh_gain * ($exp(x) - $exp(-x)) / ($exp(x) + $exp(-x)) + lo_rise_per_v * v_gate;
  endfunction

  function automatic real output_limit(input real v);
    real high, low, upper;
    high  = vdda - out_headroom_v;
    low   = vssa + out_floor_v;
    upper = high - out_knee_v * softplus((high - v) / out_knee_v);
    output_limit = low + out_knee_v * softplus((upper - low) / out_knee_v);
  endfunction

  // PLUSARGS
  task automatic read_plusargs;
    void'($value$plusargs("step_s=%f", step_s));
    void'($value$plusargs("gm_rf_s=%f", gm_rf_s));
    void'($value$plusargs("eta_rf=%f", eta_rf));
    void'($value$plusargs("tail_a=%f", tail_a));
    void'($value$plusargs("tail_soft_a=%f", tail_soft_a));
    void'($value$plusargs("lo_gate_gain=%f", lo_gate_gain));
    void'($value$plusargs("lo_switch_v=%f", lo_switch_v));
    void'($value$plusargs("lo_tanh_gain=%f", lo_tanh_gain));
    void'($value$plusargs("lo_rise_per_v=%f", lo_rise_per_v));
    void'($value$plusargs("z_tia_ohm=%f", z_tia_ohm));
    void'($value$plusargs("lo_loss_knee_v=%f", lo_loss_knee_v));
    void'($value$plusargs("lo_loss_s_per_v2=%f", lo_loss_s_per_v2));
    void'($value$plusargs("if_pole1_hz=%f", if_pole1_hz));
    void'($value$plusargs("if_pole2_hz=%f", if_pole2_hz));
    void'($value$plusargs("out_headroom_v=%f", out_headroom_v));
    void'($value$plusargs("out_floor_v=%f", out_floor_v));
    void'($value$plusargs("out_knee_v=%f", out_knee_v));
    void'($value$plusargs("vref_v=%f", vref_v));
    void'($value$plusargs("offset_v=%f", offset_v));
    void'($value$plusargs("dac_step_v=%f", dac_step_v));
    void'($value$plusargs("comp_offset_v=%f", comp_offset_v));
    void'($value$plusargs("wake_delay_s=%f", wake_delay_s));
    void'($value$plusargs("wake_bias_s=%f", wake_bias_s));
    void'($value$plusargs("wake_vref_s=%f", wake_vref_s));
  endtask

  // ANALOG PATH
  task automatic advance(input real dt);
    real now, awake, bias_level, v_gate, i_rf, i_side_p, i_side_n, slope, i_if;
    real lo_amplitude, lo_excess, z_if, v_if;

    now = $realtime * 1e-9;
    powered = (pd === 1'b0) && (vddd > VDDD_PRESENT_V);
    v_gate = lo_gate_gain * (lo_p - lo_n);
    lo_power = lo_power + (v_gate * v_gate - lo_power) * (1.0 - $exp(-dt / LO_ENVELOPE_S));

    // An unknown code keeps the last known one, mid-scale at first
    if ((^{code, half}) !== 1'bx)
      code_value = code - 16.0 - 0.5 * half;

    if (!powered) begin
      t_enable   = -1.0;
      pole1      = 0.0;
      pole2      = 0.0;
      vref_level = vssa;
      if_out     = vssa;
      return;
    end
    if (t_enable < 0.0) t_enable = now;

    // wake-up: bias and the IF DC level after a dead time, the level from vssa
    awake = now - t_enable - wake_delay_s;
    bias_level = (awake > 0.0) ? 1.0 - $exp(-awake / wake_bias_s) : 0.0;
    vref_level = (awake > 0.0) ? vssa + (vref_v - vssa) * (1.0 - $exp(-awake / wake_vref_s)) : vssa;

    // RF stage: i_rf = eta_RF Gm_RF v_rf, split over the two quad sides
    i_rf = eta_rf * gm_rf_s * rf_in;
    i_side_p = side_current(tail_a + 0.5 * i_rf);
    i_side_n = side_current(tail_a - 0.5 * i_rf);
    slope = 0.5 * (1.0 + tail_a / $sqrt(tail_a * tail_a + tail_soft_a * tail_soft_a));

    // Quad: i_if = (i_p - i_n) s(v_gate). Over a sine LO this gives
    // CG = (2/pi) eta_LO eta_RF Gm_RF Z_TIA.
    i_if = (i_side_p - i_side_n) / slope * commutation(v_gate);

    // TIA: a large LO costs transimpedance, Z = Z_TIA / (1 + Z_TIA g_LO), with g_LO
    // growing as the square of the gate amplitude past a knee
    lo_amplitude = $sqrt(2.0 * lo_power);
    lo_excess = (lo_amplitude > lo_loss_knee_v) ? lo_amplitude - lo_loss_knee_v : 0.0;
    z_if = z_tia_ohm / (1.0 + z_tia_ohm * lo_loss_s_per_v2 * lo_excess * lo_excess);

    // The trim DAC's current is DC, below the reference filter's corner, where ifn
    // follows ifp. It misses the LO's loss of transimpedance, so its step is a constant.
    v_if = bias_level * (z_if * i_if + offset_v - dac_step_v * code_value);

    // IF poles, exact for a held input so that a 1 ns step keeps the DC path right
    pole1 = pole1 + (v_if - pole1) * (1.0 - $exp(-2.0 * PI * if_pole1_hz * dt));
    pole2 = pole2 + (pole1 - pole2) * (1.0 - $exp(-2.0 * PI * if_pole2_hz * dt));

    if_out = output_limit(vref_level + pole2);
  endtask

  initial begin
    t_enable   = -1.0;
    pole1      = 0.0;
    pole2      = 0.0;
    vref_level = 0.0;
    lo_power   = 0.0;
    code_value = 0.0;
    powered    = 1'b0;
    if_out     = 0.0;
    read_plusargs();
    forever begin
      #(step_s * 1e9);
      advance(step_s);
    end
  end

  // COMPARATOR
  // StrongARM decision on the rising strobe, held by the SR latch. Its reference tap
  // follows the TIA's reference as it wakes, so a strobe soon after enable sees the
  // offset and the DAC only.
  initial comp_out = 1'b0;

  always @(posedge comp_clk)
    if (pd === 1'b0 && vddd > VDDD_PRESENT_V) comp_out <= (if_out > vref_level + comp_offset_v);

  always @(pd or vddd)
    if (pd !== 1'b0 || vddd <= VDDD_PRESENT_V) comp_out <= 1'b0;

endmodule
