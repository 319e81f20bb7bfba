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

* N of 10, 12, 14 and 16 in one run, two output periods each
* Output rising edges fall near 1.5, 4.0 and 6.5 ns at N = 10, then 9.5 and 12.5 ns at 12,
* 16.0 and 19.5 ns at 14, and 23.5 and 27.5 ns at 16, all 0.5 ns later at ss and -40 C.
* The select moves between two reloads, so the whole next period already takes the new N.
vns1 nsel1 0 pwl(0 0 13n 0 13.02n {vdd})
vns0 nsel0 0 pwl(0 0 7n 0 7.02n {vdd} 13n {vdd} 13.02n 0 20n 0 20.02n {vdd})
xdiv2 vdiv 0 clk div2 sislok_div2
xdiv58 vdiv 0 div2 clk nsel1 nsel0 div_out sislok_div58

* detector as the load, reference held low
xpfd vdd 0 0 div_out up upb dn dnb sislok_pfd

.tran 2p 28.6n uic

.control
run
let mid = v(vdd)[length(v(vdd)) - 1]/2
set starts = ( 1n 5.5n 11.5n 18.5n )
set index = 1
foreach n 10 12 14 16
  set start = $starts[$index]
  meas tran td1 when v(div_out)=mid rise=1 from=$start
  meas tran td2 when v(div_out)=mid rise=2 from=$start
  meas tran td3 when v(div_out)=mid rise=3 from=$start
  meas tran tc1 when v(clk)=mid rise=1 from=td1
  meas tran tc9 when v(clk)=mid rise=9 from=td1
  let tstart = td3 - 240p
  meas tran tcl when v(clk)=mid rise=1 from=tstart
  meas tran i_avg avg i(vdiv) from=td1 to=td3

  let tclk = (tc9 - tc1)/8
  let ratio = (td3 - td1)/(2*tclk)
  let ratio_spread = abs((td3 - td2) - (td2 - td1))/tclk
  let delay_ps = (td3 - tcl)*1e12
  let i_vdd_ua = -i_avg*1e6
  echo "ratio_n$n = $&ratio"
  echo "ratio_spread_n$n = $&ratio_spread"
  echo "delay_ps_n$n = $&delay_ps"
  echo "i_vdd_ua_n$n = $&i_vdd_ua"
  if $n = 16
    echo "ratio = $&ratio"
    echo "delay_ps = $&delay_ps"
    echo "i_vdd_ua = $&i_vdd_ua"
  end
  let index = $index + 1
  set index = "$&index"
end
.endc
.end
