* first stage bench: transconductance, output conductance, gain and lag at the summation node, 0 V to VDD

* The summation node's level and the frequency of the lag, as sized
.include params.spice

.csparam top = {vdd}
.csparam fhigh = {fugf}

Vdd vdd 0 {vdd}

* The bias cell on a supply of its own; its sourced outputs reach the stages through meters so that
* idd_ua counts them, and its sunk outputs draw from the stages' supply
Vddb vddb 0 {vdd}
Xbias vddb 0 0 ib_input ib_ncas ib_psrc ib_pcas vddb bias
Vmb ib_input ibias 0
Vmc ib_ncas ncas 0

* Starting levels of the bias lines and the folding nodes, which hold still over the common-mode range. The
* bias generator also rests at zero in DC, so the first operating point starts from these guesses near its
* running state, and every later one from the levels that the first one found
.param start_nb = 0.8 start_pb = {vdd - 1.2} start_su = 0
.param start_ibias = 0.91 start_ncas = 1.64 start_ib_psrc = {vdd - 1.26} start_ib_pcas = {vdd - 1.61}
.param start_n1d = {vdd - 0.5} start_n2d = {vdd - 0.5} start_p1d = 0.51 start_p2d = 0.51
.nodeset v(xbias.nb) = {start_nb} v(xbias.pb) = {start_pb} v(xbias.su) = {start_su}
.nodeset v(ibias) = {start_ibias} v(ncas) = {start_ncas} v(ib_psrc) = {start_ib_psrc} v(ib_pcas) = {start_ib_pcas}
.nodeset v(n1d) = {start_n1d} v(n2d) = {start_n2d} v(p1d) = {start_p1d} v(p2d) = {start_p2d}

* Common mode and a differential input of 1 V
Vcm cm 0 0
Vip inp cm dc 0 ac 0.5
Vin inn cm dc 0 ac 0.5 180

Xin vdd 0 ibias inp inn n1d n2d p1d p2d n3g p3g input_stage
Xsum vdd 0 n1d n2d p1d p2d n3g p3g out ncas ib_psrc ib_pcas summation

* The summation node held at the output stage's gate voltage
Vout out 0 {vsum} ac 0

.control
* Solve VDD/2 once and keep its levels as the starting point of every later solve. ngspice in HSPICE
* mode solves each point of a DC sweep and each AC analysis afresh, and from the guesses alone every
* point falls back to gmin stepping
let middle = top / 2
alter Vcm dc = $&middle
op
let level = v(xbias.nb)
alterparam start_nb = $&level
let level = v(xbias.pb)
alterparam start_pb = $&level
let level = v(xbias.su)
alterparam start_su = $&level
let level = v(ibias)
alterparam start_ibias = $&level
let level = v(ncas)
alterparam start_ncas = $&level
let level = v(ib_psrc)
alterparam start_ib_psrc = $&level
let level = v(ib_pcas)
alterparam start_ib_pcas = $&level
let level = v(n1d)
alterparam start_n1d = $&level
let level = v(n2d)
alterparam start_n2d = $&level
let level = v(p1d)
alterparam start_p1d = $&level
let level = v(p2d)
alterparam start_p2d = $&level
reset
destroy all

let step = 0.05
let count = floor(top / step + 0.5) + 1
let gms = vector(count) * 0

* Operating points of the whole range in one sweep
dc Vcm 0 $&top $&step
let idds = (i(Vmb) + i(Vmc) - i(Vdd)) * 1e6
if length(idds) <> count
  echo "first_stage: the sweep gave a point count other than the grid's"
  quit 1
end
let index = 0
while index < count
  let vcm = v(cm)[index]
  let idd = idds[index]
  let vn1 = v(n1d)[index]
  let vn2 = v(n2d)[index]
  let vp1 = v(p1d)[index]
  let vp2 = v(p2d)[index]
  echo "vcm_v = $&vcm"
  echo "idd_ua = $&idd"
  echo "v_n1d = $&vn1"
  echo "v_n2d = $&vn2"
  echo "v_p1d = $&vp1"
  echo "v_p2d = $&vp2"
  let index = index + 1
end
destroy all

let index = 0
while index < count
  let vcm = index * step
  if index = count - 1
    let vcm = top
  end
  alter Vcm dc = $&vcm

  * Transconductance: the current drawn from the held node per volt of inp - inn, at 1 kHz and at fhigh
  alter Vip acmag = 0.5
  alter Vin acmag = 0.5
  alter Vout acmag = 0
  ac lin 3 1k $&fhigh
  let drawn = -i(Vout)
  let low = real(drawn[0])

  * A dead or inverted point has no meaningful lag, gain or ratio, so it stops the run with an error
  if low <= 0
    echo "first_stage: gm is not positive at Vcm = $&vcm V"
    quit 1
  end
  set gm_low = "$&low"
  let ratio = drawn[2] / drawn[0]
  let lag = -ph(ratio) * 180 / pi
  set lag_high = "$&lag"

  * Output conductance: the current that the held node takes per volt on it, inputs at rest
  alter Vip acmag = 0
  alter Vin acmag = 0
  alter Vout acmag = 1
  ac lin 1 1k 1k
  let gout = -real(i(Vout))
  let gm = $gm_low

  if gout <= 0
    echo "first_stage: the output conductance is not positive at Vcm = $&vcm V"
    quit 1
  end
  let gain = 20 * log10(gm / gout)
  let gm_us = gm * 1e6
  let gout_ns = gout * 1e9
  echo "gm_us = $&gm_us"
  echo "gout_ns = $&gout_ns"
  echo "gain_db = $&gain"
  echo "lag_deg = $lag_high"
  setplot const
  let gms[index] = $gm_low
  destroy all
  let index = index + 1
end

let ratio = vecmax(gms) / vecmin(gms)
echo "gm_ratio = $&ratio"
.endc
.end
