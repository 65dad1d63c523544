// Charge pump with bias and filter: dv = I(v) T / Cf per cycle, presets and leakage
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

  // Integrates the cycle that just ended. Pump inputs are the registered values of that cycle.
  always @(posedge tap0) begin
    real current, next;
    if (edges > 1) begin
      if (pre != 2'd0) begin
        current = 0.0;
        next = preset_level(pre);
      end else begin
        if (cp_en === 1'b1 && pump_valid)
          current = pump_late ? pump_current(0, vctrl, temp_c) : -pump_current(1, vctrl, temp_c);
        else
          current = pump_current(2, vctrl, temp_c);
        next = vctrl + current * period_s / cf;
      end
      current_a <= current;
      vctrl <= next < 0.0 ? 0.0 : next > vdd ? vdd : next;
    end
  end

  always @(negedge tap0)
    assert (vctrl >= 0.0 && vctrl <= vdd) else $error("vctrl = %g V outside the rails", vctrl);

endmodule
