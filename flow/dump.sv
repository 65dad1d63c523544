// Waveform of dll_ctrl in the logic testbench, the flow's power workload
module flow_dump;
  initial begin
    $dumpfile("workload.vcd");
    $dumpvars(0, dll_ctrl_tb.dut);
  end
endmodule
