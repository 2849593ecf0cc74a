* follower bench: phase margin of the closed unity-gain follower by double injection, 0.1 V to VDD - 0.1 V

* Load of the specification, as sized
.include params.spice

.csparam top = {vdd}

* 1 TOhm from every node to ground. At DC the zero node zc hangs on Rc alone, and in gmin stepping it can
* run far enough that the poly resistor's voltage term overflows, which voids the run
.option rshunt = 1e12

Vdd vdd 0 {vdd}
Vpd pd 0 0

* Load returned to VDD/2
Vhalf half 0 {vdd / 2}
Cload out half {cload}
Rload out half {rload}

* Follower with inp at Vcm, broken for AC by a voltage source in series from out to inn and a current
* source into out; each injection is run on its own
Vcm inp 0 {vdd / 2}
Vinject inn out dc 0 ac 0
Iinject 0 out dc 0 ac 0

Xamp vdd 0 pd inp inn out rropamp

* The bias generator also rests at zero, so every operating point starts near its running state
.nodeset v(xamp.xbias.nb) = 0.8 v(xamp.xbias.pb) = {vdd - 1.2} v(xamp.xbias.su) = {vdd}

.control
* Hold limits
let hold_err_mv = 10
let hold_gain_db = 20

* Newton from the starting levels fails at almost every point of the closed follower and falls back
* to gmin stepping, so go there at once
option noopiter

* Operating points of the follower grid, 0.1 V to VDD - 0.1 V in 0.1 V steps, in one sweep
let step = 0.1
let first = 0.1
let last = top - first
let count = floor((last - first) / step + 0.5) + 1
dc Vcm $&first $&last $&step
set sweep = $curplot
setplot const
let follows = {$sweep}.v(inp)
let errors = ({$sweep}.v(out) - {$sweep}.v(inp)) * 1000
destroy all
if length(follows) <> count
  echo "follower: the sweep gave a point count other than the grid's"
  quit 1
end

* An input offset shifts the error alike at every point, so each error is judged against the one at the
* point nearest VDD/2 (the lower of two at equal distance). That point must pass the gain limit itself,
* or its error is no reference and no point is judged
let centre = floor((top / 2 - first) / step + 1e-6)
let reference = errors[centre]
let vcm = follows[centre]
let centre_held = 0
alter Vcm dc = $&vcm

* Loop gain at 1 Hz from both injections
alter Vinject acmag = 1
alter Iinject acmag = 0
ac lin 1 1 1
let ratio_v = -v(out) / v(inn)
set voltage_plot = $curplot
alter Vinject acmag = 0
alter Iinject acmag = 1
ac lin 1 1 1
let toward_inn = -i(Vinject)
let ratio_v = {$voltage_plot}.ratio_v
let level = db((ratio_v * (1 - toward_inn) - toward_inn) / ((ratio_v + 1) * toward_inn + 1))
if level > hold_gain_db
  setplot const
  let centre_held = 1
end
destroy all
if centre_held = 0
  echo "follower: the loop gain at 1 Hz is not above its limit at Vcm = $&vcm V, nearest VDD/2, so no point is judged"
end

* Loop gain at each point that holds its input, its operating point solved afresh
let held = 0
let index = 0
while index < count
  let vcm = follows[index]
  let error = errors[index]
  echo "follow_v = $&vcm"
  echo "follow_err_mv = $&error"
  if centre_held and abs(error - reference) <= hold_err_mv
    alter Vcm dc = $&vcm

    * Voltage injection: the loop's voltage ratio
    alter Vinject acmag = 1
    alter Iinject acmag = 0
    ac dec 10 1 1g
    let ratio_v = -v(out) / v(inn)
    set voltage_plot = $curplot

    * Current injection: the share of the injected current that reaches inn, the rest going into the output
    alter Vinject acmag = 0
    alter Iinject acmag = 1
    ac dec 10 1 1g
    let toward_inn = -i(Vinject)

    * Loop gain from both injections, (Tv Ti - 1) / (Tv + Ti + 2) with Ti = (1 - x) / x multiplied through
    * by the share x, so that an input that draws no current does not divide by zero
    let ratio_v = {$voltage_plot}.ratio_v
    let loop = (ratio_v * (1 - toward_inn) - toward_inn) / ((ratio_v + 1) * toward_inn + 1)
    let level = db(loop)
    if level[0] > hold_gain_db
      let phase = cph(loop) * 180 / pi
      let decade = log10(real(frequency))
      if abs(phase[0]) > 90
        echo "follower: the loop gain at 1 Hz is inverted at Vcm = $&vcm V"
        quit 1
      end

      * Unwrapped phase at the first fall through 0 dB, read in log frequency
      let crossing = -100
      meas ac crossing find decade when level=0 fall=1
      if crossing < -50
        echo "follower: the loop gain has no unity-gain crossing at Vcm = $&vcm V"
        quit 1
      end
      meas ac phase_at find phase when level=0 fall=1
      let gain = level[0]
      let ugf_mhz = 10 ^ crossing / 1e6
      let pm = 180 + phase_at
      echo "gain_db = $&gain"
      echo "ugf_mhz = $&ugf_mhz"
      echo "pm_deg = $&pm"
      setplot const
      let held = held + 1
    end
    destroy all
  end
  let index = index + 1
end
if held = 0
  echo "follower: the follower holds its input at no point"
  quit 1
end
.endc
.end
