# core side at the bottom, APB at the top
set_io_pin_constraint -region bottom:* -pin_names {
  clk_div rst_n late_seen early_seen guard cmp_hi cmp_lo pre[*] cp_en locked fail
}
set_io_pin_constraint -region top:* -pin_names {
  pclk presetn psel penable pwrite paddr[*] pwdata[*] prdata[*] pready pslverr
}

# The band lines leave in thermometer order, c[0] to c[30] and then f[0] to f[14], so that the
# core's wiring to its stages can follow one order. They sit on neighbouring M5 tracks.
set lines {}
for {set j 0} {$j < 31} {incr j} { lappend lines "c\[$j\]" }
for {set i 0} {$i < 15} {incr i} { lappend lines "f\[$i\]" }
set pitch 0.048
set width 0.024
set x [expr {0.012 + 50 * $pitch}]
foreach name $lines {
  place_pin -pin_name $name -layer M5 -location [list $x 0.042] -pin_size [list $width 0.084]
  set x [expr {$x + $pitch}]
}
