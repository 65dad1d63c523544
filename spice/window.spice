* window comparator on vctrl, two clocked comparators on clk_div
.subckt window clk vctrl vhi vlo cmp_hi cmp_lo vdd vss
xhigh clk vctrl vhi cmp_hi vdd vss cmp
xlow clk vlo vctrl cmp_lo vdd vss cmp
.ends
