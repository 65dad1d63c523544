cmp testbench: offset, kickback and clock-to-out of the clocked comparator
* run from the repository root with the kit's .spiceinit: ngspice -b benches/cmp_tb.sp

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1 cscale=1 cwire=1.5e-16 mm=0

.include build/xschem/cmp.spice

.option method=trap

.param freq=225e6 period='1/freq' tedge=25p
.csparam vdd={vdd}
.param ramp=3m step=40m

vsupply vdd 0 'vdd'
vground vss 0 0

.subckt drive in out vdd vss
nip mid in vdd vdd pmos_rvt nfin=2
nin mid in vss vss nmos_rvt nfin=2
nop out mid vdd vdd pmos_rvt nfin=4
non out mid vss vss nmos_rvt nfin=4
cmid mid vss 'cwire*cscale'
cout out vss 'cwire*cscale'
.ends

* clk_div, rising edges at (k + 1/2) periods
vclock clk_src 0 pulse(0 'vdd' 'period/2-tedge' 'tedge' 'tedge' 'period/2-tedge' 'period')
xdrive_clk clk_src clk vdd vss drive

* inp on the 2 pF filter: ramps up by 2*ramp over 24 cycles and back
vcm_p cm_p 0 0.54
vramp inp_src cm_p pwl(0 '-ramp' '2*period' '-ramp' '26*period' 'ramp' '50*period' '-ramp')
rinp inp_src inp 10k
cinp inp 0 2p
* inn on a ladder tap, 50 kohm with 50 fF; steps give a clear decision for clk_q
vcm_n cm_n 0 0.54
vstep inn_src cm_n pwl(0 0 '51*period' 0 '51*period+100p' '-step' '56*period' '-step' '56*period+100p' 'step')
rinn inn_src inn 50k
cinn inn 0 50f

* copies of both input networks without the comparator, to see the kickback
rinp_ref inp_src inp_ref 10k
cinp_ref inp_ref 0 2p
rinn_ref inn_src inn_ref 50k
cinn_ref inn_ref 0 50f

xcmp clk inp inn out vdd vss cmp
* next stage: a flop input of the core's register
nload_p next out vdd vdd pmos_rvt nfin=1
nload_n next out vss vss nmos_rvt nfin=1
cnext next vss 'cwire*cscale'

.control
set width=200
let count = 0
let supply = vdd
* common modes as fractions of vdd, the names give their level at tt
foreach fraction 0.77 0.5 1.0
  if count = 0
    set name = cm054
  end
  if count = 1
    set name = cm035
  end
  if count = 2
    set name = cm070
  end
  let cm = $fraction * supply
  alter vcm_p dc = $&cm
  alter vcm_n dc = $&cm
  tran 5p 267.1n 0 5p
  let vhalf = v(vdd)[0]/2
  let diff = v(inp) - v(inn)
  meas tran t_up when v(out)=vhalf rise=1 from=8.8n
  meas tran t_down when v(out)=vhalf fall=1 from=115.5n
  meas tran diff_up find diff at=t_up
  meas tran diff_down find diff at=t_down
  let offset = (diff_up + diff_down)/2*1e3
  let kick_p = abs(v(inp) - v(inp_ref))
  let kick_n = abs(v(inn) - v(inn_ref))
  meas tran kick_inp max kick_p from=10n to=222n
  meas tran kick_inn max kick_n from=10n to=222n
  let kick_inp_mv = kick_inp*1e3
  let kick_inn_mv = kick_inn*1e3
* clock-to-out at the step decisions
  meas tran t_rise when v(out)=vhalf rise=1 from=227.56n
  meas tran t_fall when v(out)=vhalf fall=1 from=249.78n
  let t_clk_rise = floor(t_rise/4.4444444e-9 - 0.5)*4.4444444e-9 + 2.2222222e-9 - 1e-9
  let t_clk_fall = floor(t_fall/4.4444444e-9 - 0.5)*4.4444444e-9 + 2.2222222e-9 - 1e-9
  meas tran c_rise when v(clk)=vhalf rise=1 from=$&t_clk_rise
  meas tran c_fall when v(clk)=vhalf rise=1 from=$&t_clk_fall
  meas tran od_rise find diff at=c_rise
  meas tran od_fall find diff at=c_fall
  let clk_q_rise = (t_rise - c_rise)*1e12
  let clk_q_fall = (t_fall - c_fall)*1e12
  let clk_q = (clk_q_rise + clk_q_fall)/2
  let overdrive = (abs(od_rise) + abs(od_fall))/2*1e3
  echo "offset_mv_$name = $&offset"
  echo "kickback_mv_inp_$name = $&kick_inp_mv"
  echo "kickback_mv_inn_$name = $&kick_inn_mv"
  echo "clk_q_ps_$name = $&clk_q"
  echo "clk_q_overdrive_mv_$name = $&overdrive"
  let count = count + 1
end
rusage totcputime
.endc
.end
