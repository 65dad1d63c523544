// Charge pump with bias and filter: Icp into Cf while run is high, leakage otherwise, presets
`timescale 1fs/1fs

module dll_pump_model (
  input  logic       tap0,
  input  real        line_delay_s,
  input  real        period_s,
  input  int         edges,
  input  logic [1:0] pre,
  input  logic       cp_en,
  input  logic       pump_late,
  input  logic       pump_valid,
  input  real        temp_c,
  output real        vctrl,
  output real        current_a,
  output logic       run
);
  import dll_model_pkg::*;

  logic    tap4, tap8, tap12;
  bit      run_seen;
  realtime run_mark;
  real     run_time_s;

  initial begin
    vctrl = 0.0;
    current_a = 0.0;
    tap4 = 1'b0;
    tap8 = 1'b0;
    tap12 = 1'b0;
    run_seen = 0;
    run_mark = 0.0;
    run_time_s = 0.0;
  end

  function automatic real preset_level(logic [1:0] code);
    case (code)
      2'd1: return vpf;
      2'd2: return vpm;
      default: return vps;
    endcase
  endfunction

  function automatic real preset_tau(logic [1:0] code);
    case (code)
      2'd1: return preset_tau_fast;
      2'd2: return preset_tau_middle;
      default: return preset_tau_slow;
    endcase
  endfunction

  // Taps 4, 8 and 12 as transport delays of tap0. A rising tap0 edge moves vctrl in this time
  // step's NBA region, so we wait 1 fs for the delay of the edge just launched and take it off again.
  always @(tap0) begin
    logic level;
    real  delay_fs;
    level = tap0;
    #1;
    delay_fs = line_delay_s * 1.0e15 / 16.0;
    tap4  <= #(delay_fs > 1.0 ?  4.0 * delay_fs - 1.0 : 0.0) level;
    tap8  <= #(delay_fs > 1.0 ?  8.0 * delay_fs - 1.0 : 0.0) level;
    tap12 <= #(delay_fs > 1.0 ? 12.0 * delay_fs - 1.0 : 0.0) level;
  end

  assign run = (tap0 ^ tap8) | (tap4 ^ tap12);

  // Time with run high since the last integration. The sum follows its own copy of run, because
  // a tap0 edge wakes the integration and this block in either order.
  always @(run) begin
    if (run_seen) run_time_s += ($realtime - run_mark) * 1.0e-15;
    run_seen = run;
    run_mark = $realtime;
  end

  function automatic real run_time_now();
    if (run_seen) run_time_s += ($realtime - run_mark) * 1.0e-15;
    run_mark = $realtime;
    return run_time_s;
  endfunction

  // Integrates the cycle that just ended, or the whole gap after a pause. The up and down tables
  // are the net current into vctrl while the pump steers into Cf, so they carry the leakage of
  // that state, and the leakage table covers the rest of the cycle.
  always @(posedge tap0) begin
    real on_s, current, charge, next;
    on_s = run_time_now();
    run_time_s = 0.0;
    if (edges > 1) begin
      // The preset approaches its level through the ladder and the switch as an RC, over the time
      // since the last edge, so a pause of the clock counts too.
      if (pre != 2'd0) begin
        if (!preset_known) $fatal(1, "preset on a parameter set without preset time constants");
        charge = 0.0;
        next = preset_level(pre) + (vctrl - preset_level(pre)) * $exp(-period_s / preset_tau(pre));
      end else begin
        if (cp_en === 1'b1 && pump_valid) begin
          current = pump_late ? pump_current(0, vctrl, temp_c) : -pump_current(1, vctrl, temp_c);
          charge = current * on_s + pump_current(2, vctrl, temp_c) * (period_s - on_s);
        end else begin
          charge = pump_current(2, vctrl, temp_c) * period_s;
        end
        next = vctrl + charge / cf;
      end
      current_a <= period_s > 0.0 ? charge / period_s : 0.0;
      vctrl <= next < 0.0 ? 0.0 : next > vdd ? vdd : next;
    end
  end

  always @(negedge tap0)
    assert (vctrl >= 0.0 && vctrl <= vdd) else $error("vctrl = %g V outside the rails", vctrl);

endmodule
