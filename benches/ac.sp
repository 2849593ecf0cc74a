* ac bench: open-loop gain, unity-gain frequency and supply current, 0 V to VDD, and the follower's phase margin

* Load of the specification, as sized
.include params.spice

.csparam top = {vdd}
.csparam sampled = {MC_MM_SWITCH}

* 1 TOhm from every node to ground. At DC the zero node zc hangs on Rc alone, and in gmin stepping it can
* run far enough that the poly resistor's voltage term overflows, which voids the run
.option rshunt = 1e12


Vdd vdd 0 {vdd}
Vpd pd 0 0

* Load returned to VDD/2
Vhalf half 0 {vdd / 2}
Cload out half {cload}
Rload out half {rload}

* Common mode on inp, with the AC drive of 1 V
Vcm cm 0 0
Vip inp cm dc 0 ac 1

* DC servo: through the inductor the loop is closed for DC, so out rests at VDD/2 while inn follows Vcm;
* the capacitor grounds inn for AC, so the loop is open there. The follower pass sets the shift to 0 V
Lservo out fb 1meg
Eshift inn fb cm half 1
Cservo inn 0 1

Xamp vdd 0 pd inp inn out rropamp

* Starting levels of the nodes that hold still over the common-mode range. The bias generator also rests
* at zero, so the first operating point starts from these guesses near its running state, and every later
* one from the levels that the first one found
.param start_out = {vdd / 2} start_sum = 1.06
.param start_nb = 0.8 start_pb = {vdd - 1.2} start_su = {vdd}
.param start_ib_input = 0.91 start_ib_ncas = 1.64 start_ib_pcas = {vdd - 1.61}
.param start_ib_psrc = {vdd - 1.26} start_ib_out = {vdd - 1.26} start_m = 1.16
.param start_n1d = {vdd - 0.5} start_n2d = {vdd - 0.5} start_p1d = 0.51 start_p2d = 0.51
.param start_zn = 0.51 start_zp = {vdd - 0.49}
.param start_vrefn = 1.08 start_vrefp = {vdd - 1.21} start_pbg = {vdd - 1.16}
.nodeset v(out) = {start_out} v(xamp.sum) = {start_sum}
.nodeset v(xamp.xbias.nb) = {start_nb} v(xamp.xbias.pb) = {start_pb} v(xamp.xbias.su) = {start_su}
.nodeset v(xamp.ib_input) = {start_ib_input} v(xamp.ib_ncas) = {start_ib_ncas} v(xamp.ib_pcas) = {start_ib_pcas}
.nodeset v(xamp.ib_psrc) = {start_ib_psrc} v(xamp.ib_out) = {start_ib_out} v(xamp.xsummation.m) = {start_m}
.nodeset v(xamp.n1d) = {start_n1d} v(xamp.n2d) = {start_n2d} v(xamp.p1d) = {start_p1d} v(xamp.p2d) = {start_p2d}
.nodeset v(xamp.xsummation.zn) = {start_zn} v(xamp.xsummation.zp) = {start_zp}
.nodeset v(xamp.xinput.vrefn) = {start_vrefn} v(xamp.xinput.vrefp) = {start_vrefp} v(xamp.xinput.pbg) = {start_pbg}

.control
* Hold limits of the follower pass
let hold_err_mv = 10
let hold_gain_db = 20

* The poly resistor's model turns negative beyond about 14 V across its body, so a fresh solve can
* settle with the zero node zc run away and the amplifier off. Such a point draws a supply current far
* from that at VDD/2, or has a gain under 0 dB at 1 Hz, and it is solved again this far off the point,
* in turn
let supply_low = 0.3
let supply_high = 3
let nudges = vector(5)
let nudges[1] = 0.001
let nudges[2] = -0.001
let nudges[3] = 0.003
let nudges[4] = -0.003

* Solve VDD/2 once and keep its levels as the starting point of every later solve. ngspice in HSPICE
* mode solves each point of a DC sweep afresh, and from the guesses alone most points fall back to
* gmin stepping, which takes four times as long and can overflow the poly resistors' voltage terms
let middle = top / 2
alter Vcm dc = $&middle
op
let level = -i(Vdd)
set alive_now = "$&level"
let level = v(out)
alterparam start_out = $&level
let level = v(xamp.sum)
alterparam start_sum = $&level
let level = v(xamp.xbias.nb)
alterparam start_nb = $&level
let level = v(xamp.xbias.pb)
alterparam start_pb = $&level
let level = v(xamp.xbias.su)
alterparam start_su = $&level
let level = v(xamp.ib_input)
alterparam start_ib_input = $&level
let level = v(xamp.ib_ncas)
alterparam start_ib_ncas = $&level
let level = v(xamp.ib_pcas)
alterparam start_ib_pcas = $&level
let level = v(xamp.ib_psrc)
alterparam start_ib_psrc = $&level
let level = v(xamp.ib_out)
alterparam start_ib_out = $&level
let level = v(xamp.xsummation.m)
alterparam start_m = $&level
let level = v(xamp.n1d)
alterparam start_n1d = $&level
let level = v(xamp.n2d)
alterparam start_n2d = $&level
let level = v(xamp.p1d)
alterparam start_p1d = $&level
let level = v(xamp.p2d)
alterparam start_p2d = $&level
let level = v(xamp.xsummation.zn)
alterparam start_zn = $&level
let level = v(xamp.xsummation.zp)
alterparam start_zp = $&level
let level = v(xamp.xinput.vrefn)
alterparam start_vrefn = $&level
let level = v(xamp.xinput.vrefp)
alterparam start_vrefp = $&level
let level = v(xamp.xinput.pbg)
alterparam start_pbg = $&level
reset
destroy all

let step = 0.05
let count = floor(top / step + 0.5) + 1

* Operating points and supply current of the whole range in one sweep
dc Vcm 0 $&top $&step
let idds = -i(Vdd) * 1e6
if length(idds) <> count
  echo "ac: the sweep gave a point count other than the grid's"
  quit 1
end
let index = 0
while index < count
  let vcm = v(cm)[index]
  let idd = idds[index]
  echo "vcm_v = $&vcm"
  echo "idd_ua = $&idd"
  let index = index + 1
end
destroy all
setplot const
let ratios = vector(count) * 0

* One AC analysis at each point, its operating point solved afresh
let index = 0
while index < count
  let vcm = index * step
  if index = count - 1
    let vcm = top
  end

  * A point whose solve has the amplifier off is solved again at the nudges, and the last attempt is judged
  let attempt = 0
  let dead = 1
  while dead
    let at = vcm + nudges[attempt]
    alter Vcm dc = $&at
    ac dec 10 1 1g
    let dead = db(v(out)[0] / (v(inp)[0] - v(inn)[0])) lt 0
    let attempt = attempt + 1
    if dead and attempt < 5
      destroy all
    else
      let dead = 0
    end
  end

  * Gain at 1 Hz, and the magnitude at 1 MHz, where the loop falls at 20 dB a decade. The gain is taken
  * over v(inp) - v(inn), because the servo returns a little of out to inn at the lowest frequencies
  let loop = v(out) / (v(inp) - v(inn))
  let mag = mag(loop)
  let level = db(loop)
  let phase = cph(loop) * 180 / pi
  let decade = log10(real(frequency))
  let gain = level[0]
  if abs(phase[0]) > 90
    echo "ac: the gain at 1 Hz is inverted at Vcm = $&vcm V"
    quit 1
  end
  let ratio = -1
  meas ac ratio find mag at=1e6
  if ratio <= 0
    echo "ac: no magnitude at 1 MHz at Vcm = $&vcm V"
    quit 1
  end

  * First fall through 0 dB, read as a decade so that it is interpolated in log frequency; a point with
  * no crossing stops the run
  let crossing = -100
  meas ac crossing find decade when level=0 fall=1
  if crossing < -50
    echo "ac: no unity-gain crossing at Vcm = $&vcm V"
    quit 1
  end
  let ugf_mhz = 10 ^ crossing / 1e6
  echo "gain_db = $&gain"
  echo "ugf_mhz = $&ugf_mhz"
  set ratio_now = "$&ratio"
  setplot const
  let ratios[index] = $ratio_now
  destroy all
  let index = index + 1
end

let gm_ratio = vecmax(ratios) / vecmin(ratios)
echo "gm_ratio = $&gm_ratio"

* A mismatch sample (MC_MM_SWITCH = 1) serves the sampled gm ratio row alone, and no row reads the
* follower's margin from a sample, so the follower pass runs at the corners only
if sampled = 0

* Follower pass: with the shift at 0 V the servo ties inn to out at DC, so out follows inp = Vcm, while
* the capacitor still opens the loop for AC
alter Eshift gain = 0

* Newton from the starting levels fails at almost every point of the follower and falls back to gmin
* stepping, so go there at once
option noopiter

* Operating points of the follower grid, 0.1 V to VDD - 0.1 V in 0.1 V steps, in one sweep
let step = 0.1
let first = 0.1
let last = top - first
let count = floor((last - first) / step + 0.5) + 1
dc Vcm $&first $&last $&step
set sweep = $curplot
setplot const
let follows = {$sweep}.v(cm)
let errors = ({$sweep}.v(out) - {$sweep}.v(cm)) * 1000
let supplies = -{$sweep}.i(Vdd)
destroy all
if length(follows) <> count
  echo "ac: the follower sweep gave a point count other than the grid's"
  quit 1
end
let alive = $alive_now

* Solve again each point whose operating point has the amplifier off
let index = 0
while index < count
  let supply = supplies[index]
  let attempt = 0
  while supply < supply_low * alive or supply > supply_high * alive
    let attempt = attempt + 1
    if attempt > 4
      let vcm = follows[index]
      echo "ac: every operating point of the follower at Vcm = $&vcm V was found with the amplifier off"
      quit 1
    end
    let at = follows[index] + nudges[attempt]
    alter Vcm dc = $&at
    op
    let found = (v(out) - at) * 1000
    let drawn = -i(Vdd)
    set found_now = "$&found"
    set drawn_now = "$&drawn"
    destroy all
    let errors[index] = $found_now
    let supply = $drawn_now
  end
  let index = index + 1
end

* An input offset shifts the error alike at every point, so each error is judged against the one at the
* point nearest VDD/2 (the lower of two at equal distance). That point must pass the gain limit itself,
* or its error is no reference and no point is judged
let centre = floor((top / 2 - first) / step + 1e-6)
let reference = errors[centre]
let vcm = follows[centre]
let centre_held = 0
let attempt = 0
let dead = 1
while dead
  let at = vcm + nudges[attempt]
  alter Vcm dc = $&at
  ac lin 1 1 1
  let level = db(v(out) / (v(inp) - v(inn)))
  let dead = level lt 0
  if dead
    let attempt = attempt + 1
    if attempt > 4
      echo "ac: every operating point for the gain at Vcm = $&vcm V was found with the amplifier off"
      quit 1
    end
  else
    if level > hold_gain_db
      setplot const
      let centre_held = 1
    end
  end
  destroy all
end
if centre_held = 0
  echo "ac: the follower's gain at 1 Hz is not above its limit at Vcm = $&vcm V, nearest VDD/2, so no point is judged"
end

* A point that does not hold its input between two that do is solved again at the nudges too, because a
* run-away solve can also leave the supply current in its window
let index = 1
while index < count - 1
  let error = errors[index]
  let before = errors[index - 1]
  let after = errors[index + 1]
  if centre_held and abs(error - reference) > hold_err_mv and abs(before - reference) <= hold_err_mv and abs(after - reference) <= hold_err_mv
    let attempt = 0
    while abs(error - reference) > hold_err_mv
      let attempt = attempt + 1
      if attempt > 4
        let vcm = follows[index]
        echo "ac: the follower holds its input on both sides of Vcm = $&vcm V but at no attempt there"
        quit 1
      end
      let at = follows[index] + nudges[attempt]
      alter Vcm dc = $&at
      op
      let found = (v(out) - at) * 1000
      set found_now = "$&found"
      destroy all
      let error = $found_now
    end
    let errors[index] = error
  end
  let index = index + 1
end

* Margin at each point that holds its input, its operating point solved afresh
let held = 0
let index = 0
while index < count
  let vcm = follows[index]
  let error = errors[index]
  echo "follow_v = $&vcm"
  echo "follow_err_mv = $&error"
  if centre_held and abs(error - reference) <= hold_err_mv
    let attempt = 0
    let dead = 1
    while dead
      let at = vcm + nudges[attempt]
      alter Vcm dc = $&at
      ac dec 10 1 1g
      let loop = v(out) / (v(inp) - v(inn))
      let level = db(loop)
      let dead = level[0] lt 0
      if dead
        destroy all
        let attempt = attempt + 1
        if attempt > 4
          echo "ac: every operating point for the follower's gain at Vcm = $&vcm V was found with the amplifier off"
          quit 1
        end
      end
    end
    if level[0] > hold_gain_db
      let phase = cph(loop) * 180 / pi
      let decade = log10(real(frequency))
      if abs(phase[0]) > 90
        echo "ac: the follower's gain at 1 Hz is inverted at Vcm = $&vcm V"
        quit 1
      end

      * Unwrapped phase at the first fall through 0 dB, read in log frequency
      let crossing = -100
      meas ac crossing find decade when level=0 fall=1
      if crossing < -50
        echo "ac: the follower has no unity-gain crossing at Vcm = $&vcm V"
        quit 1
      end
      meas ac phase_at find phase when level=0 fall=1
      let pm = 180 + phase_at
      echo "pm_deg = $&pm"
      setplot const
      let held = held + 1
    end
    destroy all
  end
  let index = index + 1
end
if held = 0
  echo "ac: the follower holds its input at no point"
  quit 1
end
end
.endc
.end
