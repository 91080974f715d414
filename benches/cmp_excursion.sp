comparator top-plate excursion and decisions across the input range
.include $ROOT/spice/comparator.spice

vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clks clk 50

* the first two decisions read inp = 0 and inp = vdd against vdd/2, then each level takes
* one settling decision after its step and two checked ones, inp 5 mV above and below inn
.param lo=0.005 hi={vdd-0.005} d=0.005
vinp inps 0 pwl(0 {0} 102n {0} 103n {vdd} 202n {vdd} 203n {lo+d} 302n {lo+d} 303n {lo+d} 402n {lo+d}
+ 403n {lo-d} 502n {lo-d} 503n {0.25*vdd+d} 602n {0.25*vdd+d} 603n {0.25*vdd+d} 702n {0.25*vdd+d} 703n {0.25*vdd-d} 802n {0.25*vdd-d}
+ 803n {0.5*vdd+d} 902n {0.5*vdd+d} 903n {0.5*vdd+d} 1002n {0.5*vdd+d} 1003n {0.5*vdd-d} 1102n {0.5*vdd-d} 1103n {0.75*vdd+d} 1202n {0.75*vdd+d}
+ 1203n {0.75*vdd+d} 1302n {0.75*vdd+d} 1303n {0.75*vdd-d} 1402n {0.75*vdd-d} 1403n {hi+d} 1502n {hi+d} 1503n {hi+d} 1602n {hi+d}
+ 1603n {hi-d})
rinp inps inp 20k
cinp inp 0 0.3p
vinn inns 0 pwl(0 {0.5*vdd} 102n {0.5*vdd} 103n {0.5*vdd} 202n {0.5*vdd} 203n {lo} 302n {lo} 303n {lo} 402n {lo}
+ 403n {lo} 502n {lo} 503n {0.25*vdd} 602n {0.25*vdd} 603n {0.25*vdd} 702n {0.25*vdd} 703n {0.25*vdd} 802n {0.25*vdd}
+ 803n {0.5*vdd} 902n {0.5*vdd} 903n {0.5*vdd} 1002n {0.5*vdd} 1003n {0.5*vdd} 1102n {0.5*vdd} 1103n {0.75*vdd} 1202n {0.75*vdd}
+ 1203n {0.75*vdd} 1302n {0.75*vdd} 1303n {0.75*vdd} 1402n {0.75*vdd} 1403n {hi} 1502n {hi} 1503n {hi} 1602n {hi}
+ 1603n {hi})
rinn inns inn 1k

vsign trim_sign 0 0
v6 trim6 0 0
v5 trim5 0 0
v4 trim4 0 0
v3 trim3 0 0
v2 trim2 0 0
v1 trim1 0 0
v0 trim0 0 0
xdut vdd 0 clk inp inn trim_sign trim6 trim5 trim4 trim3 trim2 trim1 trim0 out comparator
cout out 0 20f

.control
set num_threads=1
save v(vdd) v(out) v(xdut.vip) v(xdut.vim)
tran 1n 1750n

* top plates while inp sits at each rail
meas tran vip_max max v(xdut.vip) from=0 to=250n
meas tran vim_max max v(xdut.vim) from=0 to=250n
meas tran vip_min min v(xdut.vip) from=0 to=250n
meas tran vim_min min v(xdut.vim) from=0 to=250n
let top_max_v = max(vip_max, vim_max)
let top_min_v = min(vip_min, vim_min)

* out 40 ns after each rising edge, 2 marks a settling decision
compose expect values 0 1 2 1 0 2 1 0 2 1 0 2 1 0 2 1 0
let vsupply = v(vdd)[0]
let decision_errors = 0
let k = 0
while k < 17
  let ts = 91e-9 + k*100e-9
  meas tran vo find v(out) at=$&ts
  let bit = vo gt vsupply/2
  if expect[k] lt 2
    if bit ne expect[k]
      let decision_errors = decision_errors + 1
    end
  end
  let k = k + 1
end
let decisions = 17
let time_points = length(time)
print top_max_v top_min_v decisions decision_errors time_points
.endc
.end
