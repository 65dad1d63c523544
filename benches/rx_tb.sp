rx testbench: differential forwarded clock to one stage input
* run from the repository root with the kit's .spiceinit: ngspice -b benches/rx_tb.sp

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1 cscale=1 cwire=1.5e-16 mm=0

.include build/xschem/rx.spice

.option method=trap

* input case
* Edge times are 0 to 100 % and the pulse width is cut by one edge, so each
* side crosses its common mode with exactly 50 % duty.
.param freq=1.8e9 vcm=0.30 swing=0.15 tedge=25p
.param period='1/freq' settle=8 tmeas='settle*period+period/8'

* supplies, the load on its own rail so power_uw is the receiver alone
vsupply vdd 0 'vdd'
vload vdd_load 0 'vdd'
vground vss 0 0

* 50 ohm sources
vsource_p source_p 0 pulse('vcm-swing/2' 'vcm+swing/2' 'period/4' 'tedge' 'tedge' 'period/2-tedge' 'period')
vsource_n source_n 0 pulse('vcm+swing/2' 'vcm-swing/2' 'period/4' 'tedge' 'tedge' 'period/2-tedge' 'period')
rsource_p source_p ckin_p 50
rsource_n source_n ckin_n 50

xrx ckin_p ckin_n out vdd vss rx

* next stage, first inverter of a delay stage
nload_p next out vdd_load vdd_load pmos_rvt nfin=2 asej='2*9.18e-16' adej='2*9.18e-16' psej='2*5.4e-8+6.8e-8' pdej='2*5.4e-8+6.8e-8'
nload_n next out vss vss nmos_rvt nfin=2 asej='2*9.18e-16' adej='2*9.18e-16' psej='2*5.4e-8+6.8e-8' pdej='2*5.4e-8+6.8e-8'
cnext next vss 'cwire*cscale'

.tran 1p '(settle+1.5)*period' 0 1p

* edges of one cycle after settling
.meas tran in_rise when v(ckin_p)=v(ckin_n) rise=1 td='tmeas'
.meas tran in_fall when v(ckin_p)=v(ckin_n) fall=1 td='tmeas'
.meas tran out_rise when v(out)='vdd/2' rise=1 td='tmeas'
.meas tran out_fall when v(out)='vdd/2' fall=1 td='tmeas'

.meas tran duty_pct param='(out_fall-out_rise)/period*100'
.meas tran delay_rise_ps param='(out_rise-in_rise)*1e12'
.meas tran delay_fall_ps param='(out_fall-in_fall)*1e12'
.meas tran delay_ps param='(delay_rise_ps+delay_fall_ps)/2'

.meas tran supply_current avg i(vsupply) from='settle*period' to='(settle+1)*period'
.meas tran power_uw param='-supply_current*vdd*1e6'

.meas tran rise_time trig v(out) val='0.2*vdd' rise=1 td='tmeas' targ v(out) val='0.8*vdd' rise=1 td='tmeas'
.meas tran fall_time trig v(out) val='0.8*vdd' fall=1 td='tmeas' targ v(out) val='0.2*vdd' fall=1 td='tmeas'
.meas tran rise_ps param='rise_time*1e12'
.meas tran fall_ps param='fall_time*1e12'

.end
