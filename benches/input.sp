* input stage bench: gm over the common-mode range, 0 V to VDD

* The fold, as sized
.include params.spice

.csparam top = {vdd}

Vdd vdd 0 {vdd}

* The bias cell on a supply of its own, its input-stage output through a meter so that idd_ua
* counts it; the outputs for later stages are held at their rails
Vddb vddb 0 {vdd}
Xbias vddb 0 0 ib_input 0 vddb vddb vddb bias
Vmb ib_input ibias 0

* The bias generator also rests at zero in DC, so every operating point starts near its running state
.nodeset v(xbias.nb)=0.8 v(xbias.pb)={vdd - 1.2} v(xbias.su)=0

* Pair drains held at the folding-node voltages of the summation stage
Vn1 n1d 0 {vdd - fold_n}
Vn2 n2d 0 {vdd - fold_n}
Vp1 p1d 0 {fold_p}
Vp2 p2d 0 {fold_p}

* Common mode and a differential input of 1 V
Vcm cm 0 0
Vip inp cm dc 0 ac 0.5
Vin inn cm dc 0 ac 0.5 180

Xdut vdd 0 ibias inp inn n1d n2d p1d p2d n3g p3g input_stage

.control
let step = 0.05
let count = floor(top / step + 0.5) + 1
let gms = vector(count) * 0
let index = 0
while index < count
  let vcm = index * step
  if index = count - 1
    let vcm = top
  end
  alter Vcm dc = $&vcm
  op
  let idd = (i(Vmb) - i(Vdd)) * 1e6
  echo "vcm_v = $&vcm"
  echo "idd_ua = $&idd"
  ac lin 1 1k 1k
  let gm = real(i(Vn2) - i(Vn1) + i(Vp2) - i(Vp1)) * 1e6
  echo "gm_us = $&gm"
  set measured = "$&gm"
  setplot const
  let gms[index] = $measured
  destroy all
  let index = index + 1
end

* A dead point has no meaningful ratio, so it stops the run with an error
let least = vecmin(gms)
if least <= 0
  echo "input: gm is not positive at some common-mode point"
  let failed = 1 / 0
else
  let ratio = vecmax(gms) / least
  echo "gm_ratio = $&ratio"
end
.endc
.end
