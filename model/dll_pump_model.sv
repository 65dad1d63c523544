// Charge pump with bias and filter: one pulse of charge per cycle, leakage over the whole cycle
`timescale 1fs/1fs

module dll_pump_model (
  input  logic       tap0,
  input  real        period_s,
  input  int         edges,
  input  logic [1:0] pre,
  input  logic       cp_en,
  input  logic       pump_late,
  input  logic       pump_valid,
  input  real        temp_c,
  output real        vctrl,
  output real        current_a
);
  import dll_model_pkg::*;

  initial begin
    vctrl = 0.0;
    current_a = 0.0;
  end

  function automatic real preset_level(logic [1:0] code);
    case (code)
      2'd1: return vpf;
      2'd2: return vpm;
      default: return vps;
    endcase
  endfunction

  // The pulse starts at the falling tap0 edge and is cut short by the next rising one, so it
  // lasts the pulse width or the low time of tap0, whichever is shorter.
  function automatic real pulse_length(real period, real temp);
    real width, low_time;
    width = pulse_width(temp);
    low_time = (1.0 - rx_duty) * period;
    return width < low_time ? width : low_time;
  endfunction

  // Integrates the cycle that just ended. Pump inputs are the registered values of that cycle.
  // current_a is the mean current into vctrl over that cycle.
  always @(posedge tap0) begin
    real charge, next;
    if (edges > 1) begin
      if (pre != 2'd0) begin
        charge = 0.0;
        next = preset_level(pre);
      end else begin
        charge = pump_current(2, vctrl, temp_c) * period_s;
        if (cp_en === 1'b1 && pump_valid)
          charge += (pump_late ? pump_current(0, vctrl, temp_c) : -pump_current(1, vctrl, temp_c))
                    * pulse_length(period_s, temp_c);
        next = vctrl + charge / cf;
      end
      current_a <= period_s > 0.0 ? charge / period_s : 0.0;
      vctrl <= next < 0.0 ? 0.0 : next > vdd ? vdd : next;
    end
  end

  always @(negedge tap0)
    assert (vctrl >= 0.0 && vctrl <= vdd) else $error("vctrl = %g V outside the rails", vctrl);

endmodule
