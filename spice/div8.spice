* div8: ripple divide-by-8 on tap0, three TSPC toggle stages
.subckt div8 clk out vdd vss
xdiv2 clk div2 vdd vss tspc
xdiv4 div2 div4 vdd vss tspc
xdiv8 div4 out vdd vss tspc
.ends
