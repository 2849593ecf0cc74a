* loop probe: phase margin of the closed follower at VDD/2 by double injection (Middlebrook)

* Load of the specification, as sized
.include params.spice

Vdd vdd 0 {vdd}
Vpd pd 0 0

* Load returned to VDD/2
Vhalf half 0 {vdd / 2}
Cload out half {cload}
Rload out half {rload}

* Follower at VDD/2, broken for AC by a voltage source in series from out to inn and a current
* source into out; each injection is run on its own
Vcm inp 0 {vdd / 2}
Vinject inn out dc 0 ac 0
Iinject 0 out dc 0 ac 0

Xamp vdd 0 pd inp inn out rropamp

* The bias generator also rests at zero, so every operating point starts near its running state
.nodeset v(xamp.xbias.nb)=0.8 v(xamp.xbias.pb)={vdd - 1.2} v(xamp.xbias.su)={vdd}

.control
* Voltage injection: the loop's voltage ratio
alter Vinject acmag = 1
alter Iinject acmag = 0
ac dec 10 1 1g
let ratio_v = -v(out) / v(inn)

* Current injection: the share of the injected current that reaches inn, the rest going into the output
alter Vinject acmag = 0
alter Iinject acmag = 1
ac dec 10 1 1g
let toward_inn = -i(Vinject)

* Loop gain from both injections, (Tv Ti - 1) / (Tv + Ti + 2) with Ti = (1 - x) / x multiplied through by
* the share x, so that an input that draws no current does not divide by zero; then its first fall through 0 dB
let loop = (ac1.ratio_v * (1 - toward_inn) - toward_inn) / ((ac1.ratio_v + 1) * toward_inn + 1)
let level = db(loop)
let phase = cph(loop) * 180 / pi
let decade = log10(real(frequency))
let crossing = -100
meas ac crossing find decade when level=0 fall=1
if crossing < -50
  echo "loop_probe: the loop gain has no unity crossing"
  quit 1
end
meas ac phase_at find phase when level=0 fall=1
let probe_pm = 180 + phase_at
let probe_ugf = 10 ^ crossing / 1e6
let probe_gain = level[0]
echo "probe_gain_db = $&probe_gain"
echo "probe_ugf_mhz = $&probe_ugf"
echo "probe_pm_deg = $&probe_pm"
.endc
.end
