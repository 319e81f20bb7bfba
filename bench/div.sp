sislok divider chain from its own phase buffer at 4 GHz
.option method=trap

.param vring=0.55
.param period=250p

* supplies ramped from zero, because the dynamic nodes have no dc solution
vsup vdd 0 pwl(0 0 100p {vdd})
vdiv vdiv 0 pwl(0 0 100p {vdd})
vring ring 0 pwl(0 0 100p {vring})

* ring-level drivers from vring
vpa pa 0 pulse(0 {vring} 100p 20p 20p {period/2-20p} {period})
vpb pb 0 pulse({vring} 0 100p 20p 20p {period/2-20p} {period})
Nan in pa 0 0 nmos_lvt nfin=4 l=20n
Nap in pa ring ring pmos_lvt nfin=4 l=20n
Nbn inb pb 0 0 nmos_lvt nfin=4 l=20n
Nbp inb pb ring ring pmos_lvt nfin=4 l=20n

xbuf vdd 0 in inb clk sislok_buf
cclk clk 0 {wire_cap}

* N of 10, 12, 14 and 16 in one run, one output period each
* Output rising edges fall near 1.5 and 4.0 ns, then 7.0, 10.5 and 14.5 ns, all 0.5 ns
* later at ss and -40 C. Each select moves half a nanosecond after the edge that ends
* the last period of the N before, ahead of the next reload, so the whole next period
* takes the new N.
vns1 nsel1 0 pwl(0 0 7.5n 0 7.52n {vdd})
vns0 nsel0 0 pwl(0 0 4.5n 0 4.52n {vdd} 7.5n {vdd} 7.52n 0 11n 0 11.02n {vdd})
xdiv2 vdiv 0 clk div2 sislok_div2
xdiv58 vdiv 0 div2 clk nsel1 nsel0 div_out sislok_div58

* detector and its wire as the load, reference held low
xpfd vdd 0 0 div_out up upb dn dnb sislok_pfd
cdiv_out div_out 0 {wire_cap}

.tran 2p 15.6n uic

.control
run
let mid = v(vdd)[length(v(vdd)) - 1]/2
* starts below zero, so a run whose every delay is negative fails its row
let delay_worst = -1
let setup_least = 1
set starts = ( 1n 3n 5.5n 9n )
set index = 1
foreach n 10 12 14 16
  set start = $starts[$index]
  meas tran td1 when v(div_out)=mid rise=1 from=$start
  meas tran td2 when v(div_out)=mid rise=2 from=$start
  meas tran tc1 when v(clk)=mid rise=1 from=td1
  meas tran tc9 when v(clk)=mid rise=9 from=td1
  meas tran i_avg avg i(vdiv) from=td1 to=td2

  * The retiming flip-flop launches div_out on the first rising clk edge after its
  * master has taken the new count, so the delay is taken from that edge and may
  * exceed a clock period.
  meas tran tmaster when v(xdiv58.m)=mid rise=1 from=td1
  meas tran tlaunch when v(clk)=mid rise=1 from=tmaster
  let delay = td2 - tlaunch
  if delay gt delay_worst
    let delay_worst = delay
  end
  if tlaunch - tmaster lt setup_least
    let setup_least = tlaunch - tmaster
  end

  let tclk = (tc9 - tc1)/8
  let ratio = (td2 - td1)/tclk
  let delay_ps = delay*1e12
  let i_vdd_ua = -i_avg*1e6
  echo "ratio_n$n = $&ratio"
  echo "delay_ps_n$n = $&delay_ps"
  echo "i_vdd_ua_n$n = $&i_vdd_ua"
  if $n = 16
    echo "ratio = $&ratio"
    echo "i_vdd_ua = $&i_vdd_ua"
  end
  let index = $index + 1
  set index = "$&index"
end

* worst over the four N
let delay_ns = delay_worst*1e9
let setup_ps = setup_least*1e12
echo "delay_ns = $&delay_ns"
echo "setup_ps = $&setup_ps"
.endc
.end
