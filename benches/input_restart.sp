* input stage restart: supply ramp and dip at mid-range common mode

* The fold, as sized
.include params.spice

.param vcm = {vdd / 2}

* Supply ramps from 0 V, holds, dips to half and recovers
Vdd vdd 0 pwl(0 0 20u {vdd} 60u {vdd} 61u {vdd / 2} 70u {vdd / 2} 71u {vdd} 120u {vdd})

* The bias cell on the same supply waveform from a source of its own, its input-stage output through
* a meter so that idd_ua counts it; the outputs for later stages are held at their rails
Vddb vddb 0 pwl(0 0 20u {vdd} 60u {vdd} 61u {vdd / 2} 70u {vdd / 2} 71u {vdd} 120u {vdd})
Xbias vddb 0 0 ib_input 0 vddb vddb vddb bias
Vmb ib_input ibias 0

* Pair drains follow the supply at the folding-node voltages
Bn1 n1d 0 v = max(v(vdd) - fold_n, 0)
Bn2 n2d 0 v = max(v(vdd) - fold_n, 0)
Bp1 p1d 0 v = min(fold_p, max(v(vdd), 0))
Bp2 p2d 0 v = min(fold_p, max(v(vdd), 0))

* Both inputs at mid-range
Vcm cm 0 {vcm}

Xdut vdd 0 ibias cm cm n1d n2d p1d p2d n3g p3g input_stage

.control
tran 0.05u 120u
meas tran ramp_avg avg i(Vdd) from=50u to=59u
meas tran dip_avg avg i(Vdd) from=110u to=119u
meas tran ramp_bias avg i(Vmb) from=50u to=59u
meas tran dip_bias avg i(Vmb) from=110u to=119u
let ramp = (ramp_bias - ramp_avg) * 1e6
let dip = (dip_bias - dip_avg) * 1e6
echo "idd_ua = $&ramp"
echo "idd_ua = $&dip"
.endc
.end
