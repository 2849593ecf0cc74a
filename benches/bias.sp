* bias cell bench: start-up on a supply ramp, power-down and restart

* Sized branch current, and the least current that counts as started
.include params.spice
.csparam floor = {ibranch / 10}

* Supply ramps from 0 V in 10 us; pd is asserted at 30 us and falls at 40 us
Vdd vdd 0 pwl(0 0 10u {vdd})
Vpd pd 0 pwl(0 0 30u 0 30.001u {vdd} 40u {vdd} 40.001u 0)

Xdut vdd 0 pd ib_input ib_ncas ib_psrc ib_pcas ib_out bias

* Each output into a diode like the one that it will drive, through a meter
Vm_input ib_input l_input 0
XLinput l_input l_input 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2.5 W=10 nf=1
Vm_ncas ib_ncas l_ncas 0
XLncas l_ncas l_ncas 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2.5 W=10 nf=1
Vm_psrc l_psrc ib_psrc 0
XLpsrc l_psrc l_psrc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2.5 W=20 nf=1
Vm_pcas l_pcas ib_pcas 0
XLpcas l_pcas l_pcas vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2.5 W=20 nf=1
Vm_out l_out ib_out 0
XLout l_out l_out vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2.5 W=20 nf=1

* Gear integration, because trapezoidal ringing on the meters is near the 1% band
.options method=gear

.control
tran 2n 46u

* Supply current enabled and with pd asserted
meas tran idd_on avg i(Vdd) from=28u to=29.9u
meas tran idd_off avg i(Vdd) from=35u to=39.9u
let idd = -idd_on * 1e6
let idd_pd = -idd_off * 1e9
echo "idd_ua = $&idd"
echo "idd_pd_na = $&idd_pd"

* Each output after the ramp (phase 0) and after pd falls (phase 1): its current, and the last time outside 1% of it
* Once one measurement fails, the run is void and nothing more is printed
let stopped = 0
foreach out input ncas psrc pcas out
  foreach phase 0 1
    if stopped = 0
      if $phase = 0
        let begin = 10u
        let settled = 28u
        let stop = 29.9u
        let search = 0
      else
        let begin = 40u
        let settled = 45.5u
        let stop = 46u
        let search = 40u
      end
      meas tran final avg vm_{$out}#branch from=$&settled to=$&stop
      let current = final * 1e6
      echo "i_{$out}_ua = $&current"

      * A generator that rests near zero or is still moving has no start-up time, so the run stops
      let band = abs(vm_{$out}#branch - final) - 0.01 * abs(final)
      let window = (time ge search) * (time le stop)
      let ending = vecmax(band * (time ge stop - 2e-9) * window)
      if final < floor
        echo "bias: the $out output rests at $&current uA in phase $phase"
        let failed = 1 / 0
        let stopped = 1
      else
        if ending > 0
          echo "bias: the $out output is not within 1% of its final current at the end of phase $phase"
          let failed = 1 / 0
          let stopped = 1
        else
          * The last sample outside the band; settling within the ramp counts as no delay after it
          let last = vecmax(time * (band gt 0) * window)
          let late = (last - begin) * 1e6
          if late < 0
            let late = 0
          end
          echo "startup_us = $&late"
        end
      end
    end
  end
end
.endc
.end
