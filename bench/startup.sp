sislok start-up from a supply ramp and from the latched ring
.include bench/sislok_driver.sp

* Two runs of one deck. The ramped run starts with every node at zero and the supply
* ramped in 20 ns. rst_n is released as the ramp starts, the earliest release, so en
* rises after two synchroniser cycles and the four kick cycles, 4 ns after the ramp ends,
* while the filter is still charging toward the mid tap. The latched run starts with the
* supply up, en high and the ring in its common-mode state, and then receives the
* sequencer's retry, en low for the four kick cycles.
.param latched=0
.param t_cycle=4n
.param t_edge=20p
.param t_fall=0.1n
.param t_rise={latched*(t_fall + 4*t_cycle) + (1 - latched)*6*t_cycle}

vsup vdd 0 pwl(0 {latched*vdd} 20n {vdd})
ven en_source 0 pwl(0 {latched*vdd} {t_fall} {latched*vdd} {t_fall + t_edge} 0 {t_rise} 0 {t_rise + t_edge} {vdd})
Xpath vdd en_source en div2 startup_path

* common-mode state of the ring, high nodes near the ring supply and low nodes near ground
* The ramped run holds them at zero, which is its operating point at zero supply anyway.
.ic v(xpath.ph0)={0.40*latched} v(xpath.ph4)={0.40*latched}
.ic v(xpath.ph2)={0.40*latched} v(xpath.ph6)={0.40*latched}
.ic v(xpath.ph1)={0.04*latched} v(xpath.ph5)={0.04*latched}
.ic v(xpath.ph3)={0.04*latched} v(xpath.ph7)={0.04*latched}

* everything between the sequencer and div2, as in the top
* pre_en and band2 are high from reset, sel and the other band bits low, each group
* from one driver.
.subckt startup_path vdd en_source en div2
* The step is held at 3 ps, above which ngspice has stopped with "timestep too small",
* wherever the ring may switch: in the latched run's first 1 ns, from 0.2 ns before en to
* 0.8 ns after it, and from then on once vring has reached 50 mV. Elsewhere, through the
* supply ramp, the kick and the wait for the regulator, it may grow to 10 ps. The supply-ramp
* run stopped with "timestep too small" at 50 ps at tt and ff, -40 C, and at 20 ps at ff, -40 C.
Npacer pace vring start_steps  $ bounds the step alone, 1 uS to ground on its own node
.model start_steps sislok_start_pacer quiet={latched*1n} wake={t_rise - 0.2n} hold=1n level=0.05 fine=3p coarse=10p
Xdrive_en en_source en vdd 0 bench_driver
Xdrive_high vdd high vdd 0 bench_driver
Xdrive_low 0 low vdd 0 bench_driver

* filter and preset
Xlf vdd 0 vctrl vc1 sislok_lf
Xpreset vdd 0 vctrl vc1 high low low sislok_preset

* bias and ring supply, the pump's master diode on the pump side
Xref vdd 0 en ibias_cp ibias_amp sislok_ref
Npump ibias_cp ibias_cp vdd vdd pmos_lvt nfin=10 l=200n
Xreg vdd 0 vctrl ibias_amp en vring sislok_reg

* oscillator
Xring vdd 0 vring en high low low ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sislok_ring

* The eight phase buffers load each ring node with two input inverters, merged here
* into one of twice the width, loaded by the gates of their latch and first driver.
Xinputs0 vdd ph0 buffer_inputs
Xinputs1 vdd ph1 buffer_inputs
Xinputs2 vdd ph2 buffer_inputs
Xinputs3 vdd ph3 buffer_inputs
Xinputs4 vdd ph4 buffer_inputs
Xinputs5 vdd ph5 buffer_inputs
Xinputs6 vdd ph6 buffer_inputs
Xinputs7 vdd ph7 buffer_inputs

* divider buffer and its dummies
Xbufdiv vdd 0 ph0 ph4 divclk sislok_buf
Xdummy1 vdd 0 ph1 ph5 dummy1 sislok_buf
Xdummy2 vdd 0 ph2 ph6 dummy2 sislok_buf
Xdummy3 vdd 0 ph3 ph7 dummy3 sislok_buf
Xdummyload1 dummy1 vdd 0 divider_clock_load
Xdummyload2 dummy2 vdd 0 divider_clock_load
Xdummyload3 dummy3 vdd 0 divider_clock_load

* divide-by-2, with the counter's clock and div2 gates as its loads
Xdiv2 vdd 0 divclk div2 sislok_div2
Nclockn 0 divclk 0 0 nmos_lvt nfin=3 l=20n
Nclockp vdd divclk vdd vdd pmos_lvt nfin=4 l=20n
Ncountn 0 div2 0 0 nmos_lvt nfin=6 l=20n
Ncountp vdd div2 vdd vdd pmos_lvt nfin=6 l=20n

* wiring between blocks
cen en 0 {wire_cap}
chigh high 0 {wire_cap}
clow low 0 {wire_cap}
cibcp ibias_cp 0 {wire_cap}
cibamp ibias_amp 0 {wire_cap}
cvring vring 0 {wire_cap}
cph0 ph0 0 {wire_cap}
cph1 ph1 0 {wire_cap}
cph2 ph2 0 {wire_cap}
cph3 ph3 0 {wire_cap}
cph4 ph4 0 {wire_cap}
cph5 ph5 0 {wire_cap}
cph6 ph6 0 {wire_cap}
cph7 ph7 0 {wire_cap}
cdivclk divclk 0 {wire_cap}
cdiv2 div2 0 {wire_cap}
cdummy1 dummy1 0 {wire_cap}
cdummy2 dummy2 0 {wire_cap}
cdummy3 dummy3 0 {wire_cap}
.ends

.subckt buffer_inputs vdd in
Nn out in 0 0 nmos_lvt nfin=12 l=20n
Np out in vdd vdd pmos_lvt nfin=6 l=40n
Nloadn 0 out 0 0 nmos_lvt nfin=10 l=20n
Nloadp vdd out vdd vdd pmos_lvt nfin=14 l=20n
cwire out 0 {wire_cap}
.ends

* clock gates of the divide-by-2 and the counter, hung on the dummies as in the ring bench,
* because a buffer output on wire alone stalls the time step
.subckt divider_clock_load in vdd vss
Nn vss in vss vss nmos_lvt nfin=7 l=20n
Np vdd in vdd vdd pmos_lvt nfin=7 l=20n
cwire in vss {wire_cap}
.ends

* Only what the measures read is kept, and KLU solves. With both, a run at ss and -40 C
* took 114.5 s against 138.6 s for one beside it without them, at the same steps and figures.
.option method=trap rshunt=1e9 reltol=3e-3 klu
.save v(en) v(div2) v(vdd)
.tran 3p {t_rise + 125n} 0 10p

* Each run goes in slices of 1 ns from 5 ns after en and stops at the first slice that
* holds the eighth div2 edge. A run with no eighth edge 125 ns after en prints that length
* as its time. The latched run is skipped when the ramped run has not started, because
* the ramped time already fails the row.
.control
* the pacer is compiled into the run folder before the circuit is read
pre_shell openvaf $ROOT/model/behavioural/sislok_start_pacer.va -o sislok_start_pacer.osdi
pre_osdi sislok_start_pacer.osdi

set skipped = 0
set started_vdd = 1
foreach latched 0 1
  if $latched = 1 and $started_vdd = 0
    set skipped = 1
    break
  end
  alterparam latched = $latched
  reset
  let t_slice = $latched*21.1e-9 + (1 - $latched)*29e-9
  delete all
  stop when time > $&t_slice
  run

  * slices until the eighth div2 edge
  let t_rise = $latched*16.1e-9 + (1 - $latched)*24e-9
  let t_from = t_rise - 1e-9
  let t_last = t_rise + 125e-9
  let started = 0
  let mid = v(vdd)[length(v(vdd)) - 1]/2
  let more = 1
  while more
    let t_en = 0
    let t_eighth = 0
    meas tran t_en when v(en)=$&mid rise=1 from=$&t_from
    meas tran t_eighth when v(div2)=$&mid rise=8 from=$&t_from
    if t_en > 0 and t_eighth > t_en
      let started = 1
    end
    let more = (started eq 0) and (t_slice lt t_last - 0.5e-9)
    if more
      let t_slice = t_slice + 1e-9
      delete all
      stop when time > $&t_slice
      resume
    end
  end

  * analysis CPU seconds of this run
  rusage time

  * time from en, or the run's length from en
  let elapsed_ns = 1e9*(t_slice - t_rise)
  if started
    let elapsed_ns = 1e9*(t_eighth - t_en)
  end
  if $latched = 0
    set time_vdd = "$&elapsed_ns"
    set started_vdd = "$&started"
  else
    set time_latched = "$&elapsed_ns"
    set started_latched = "$&started"
  end
end
delete all

echo "started_vdd = $started_vdd"
echo "time_vdd_ns = $time_vdd"
let time_ns = $time_vdd
if $skipped = 0
  echo "started_latched = $started_latched"
  echo "time_latched_ns = $time_latched"
  if $time_latched > $time_vdd
    let time_ns = $time_latched
  end
end
echo "time_ns = $&time_ns"
.endc
.end
