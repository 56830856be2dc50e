sar10 comparator trim span
.include ../circuits/comparator.spice

.param vcm=0.70
.param base0=0 step0=1m base1=0 step1=1m base2=0 step2=1m base3=0 step3=1m

* Supplies and reference
vdda vdda 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vref 100

* Clock through a buffer
vclk clks 0 pulse(0 {vdd} 41.417n 0.5n 0.5n 41.167n 83.333n)
rclk clks clkin 100
xbufn1 clkmid clkin 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbufp1 clkmid clkin vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbufn2 clkc clkmid 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbufp2 clkc clkmid vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Differential staircase
* Each trim code holds for 11 clocks, one to settle and then 10 rising levels, one decision
* a clock. The levels are base + step * k, and the control block sets base and step for a
* coarse pass and then a fine pass inside the bracket that the coarse pass found. The
* staircase moves at falling clock edges, and the 2 ns output grid reads cmp 35 ns after
* each rising edge.
vstair stair 0 pwl(
+ 0 {base0}
+ 166.667n {base0} 167.667n {base0+step0*1}
+ 250.000n {base0+step0*1} 251.000n {base0+step0*2}
+ 333.333n {base0+step0*2} 334.333n {base0+step0*3}
+ 416.667n {base0+step0*3} 417.667n {base0+step0*4}
+ 500.000n {base0+step0*4} 501.000n {base0+step0*5}
+ 583.333n {base0+step0*5} 584.333n {base0+step0*6}
+ 666.667n {base0+step0*6} 667.667n {base0+step0*7}
+ 750.000n {base0+step0*7} 751.000n {base0+step0*8}
+ 833.333n {base0+step0*8} 834.333n {base0+step0*9}
+ 916.667n {base0+step0*9} 917.667n {base1+step1*0}
+ 1083.333n {base1+step1*0} 1084.333n {base1+step1*1}
+ 1166.667n {base1+step1*1} 1167.667n {base1+step1*2}
+ 1250.000n {base1+step1*2} 1251.000n {base1+step1*3}
+ 1333.333n {base1+step1*3} 1334.333n {base1+step1*4}
+ 1416.667n {base1+step1*4} 1417.667n {base1+step1*5}
+ 1500.000n {base1+step1*5} 1501.000n {base1+step1*6}
+ 1583.333n {base1+step1*6} 1584.333n {base1+step1*7}
+ 1666.667n {base1+step1*7} 1667.667n {base1+step1*8}
+ 1750.000n {base1+step1*8} 1751.000n {base1+step1*9}
+ 1833.333n {base1+step1*9} 1834.333n {base2+step2*0}
+ 2000.000n {base2+step2*0} 2001.000n {base2+step2*1}
+ 2083.333n {base2+step2*1} 2084.333n {base2+step2*2}
+ 2166.667n {base2+step2*2} 2167.667n {base2+step2*3}
+ 2250.000n {base2+step2*3} 2251.000n {base2+step2*4}
+ 2333.333n {base2+step2*4} 2334.333n {base2+step2*5}
+ 2416.667n {base2+step2*5} 2417.667n {base2+step2*6}
+ 2500.000n {base2+step2*6} 2501.000n {base2+step2*7}
+ 2583.333n {base2+step2*7} 2584.333n {base2+step2*8}
+ 2666.667n {base2+step2*8} 2667.667n {base2+step2*9}
+ 2750.000n {base2+step2*9} 2751.000n {base3+step3*0}
+ 2916.667n {base3+step3*0} 2917.667n {base3+step3*1}
+ 3000.000n {base3+step3*1} 3001.000n {base3+step3*2}
+ 3083.333n {base3+step3*2} 3084.333n {base3+step3*3}
+ 3166.667n {base3+step3*3} 3167.667n {base3+step3*4}
+ 3250.000n {base3+step3*4} 3251.000n {base3+step3*5}
+ 3333.333n {base3+step3*5} 3334.333n {base3+step3*6}
+ 3416.667n {base3+step3*6} 3417.667n {base3+step3*7}
+ 3500.000n {base3+step3*7} 3501.000n {base3+step3*8}
+ 3583.333n {base3+step3*8} 3584.333n {base3+step3*9}
+ )
evp inps vcmnode stair 0 0.5
evn inns vcmnode stair 0 -0.5
vcmsrc vcmnode 0 {vcm}
rinp inps inp 100
rinn inns inn 100

* Top-plate load of the array
xctopp inp 0 cap_cmim w=49.5u l=49.5u
xctopn inn 0 cap_cmim w=49.5u l=49.5u

* Trim codes 0, +1, +31, -31 in turn
vtrim0 trims0 0 pwl(
+ 0 0
+ 918.667n 0 919.667n {vdd}
+ )
rtrim0 trims0 trim0 100
vtrim1 trims1 0 pwl(
+ 0 0
+ 1835.333n 0 1836.333n {vdd}
+ )
rtrim1 trims1 trim1 100
vtrim2 trims2 0 pwl(
+ 0 0
+ 1835.333n 0 1836.333n {vdd}
+ )
rtrim2 trims2 trim2 100
vtrim3 trims3 0 pwl(
+ 0 0
+ 1835.333n 0 1836.333n {vdd}
+ )
rtrim3 trims3 trim3 100
vtrim4 trims4 0 pwl(
+ 0 0
+ 1835.333n 0 1836.333n {vdd}
+ )
rtrim4 trims4 trim4 100
vtrim5 trims5 0 pwl(
+ 0 0
+ 918.667n 0 919.667n {vdd}
+ 2752.000n {vdd} 2753.000n 0
+ )
rtrim5 trims5 trim5 100

xdut vdda 0 vref inp inn clkc trim5 trim4 trim3 trim2 trim1 trim0 cmp comparator

* Logic load
cwire cmp 0 5f
acmp [cmp] [cmpd] bridge
.model bridge adc_bridge(in_low=0.4 in_high=0.8 rise_delay=10p fall_delay=10p)

.options method=gear reltol=1e-4

.control
set noaskquit

* Run the coarse pass
alterparam base0 = -0.002
alterparam step0 = 0.0004
alterparam base1 = -0.0012
alterparam step1 = 0.0004
alterparam base2 = 0.008
alterparam step2 = 0.003
alterparam base3 = -0.035
alterparam step3 = 0.003
reset
tran 2n 3.75e-06
linearize v(cmp)

* Find the crossing at code 0
let base = -0.002
let step = 0.0004
let first = -1
let flips = 0
let last = 0
let k = 0
while k lt 10
  let tread = (1 + k + 0.5) * 83.3333n + 35n
  let index = floor(tread / 2n + 0.5)
  if index ge length(v(cmp))
    echo error: no decision at $&tread s
    quit 1
  end
  let decision = v(cmp)[index]
  let bit = decision gt 0.6
  if k gt 0
    if bit ne last
      let flips = flips + 1
    end
  end
  if bit
    if first lt 0
      let first = k
    end
  end
  let last = bit
  let k = k + 1
end
if (flips eq 1) and (first gt 0) and (last eq 1)
  let threshold = base + step * (first - 0.5)
  let below = base + step * (first - 1)
  set th0 = "$&threshold"
  let fine = step / 10
  let nextbase = below + fine
  set base0next = "$&nextbase"
  set step0next = "$&fine"
  echo pass 1, code 0: threshold $&threshold V
else
  echo error: no single crossing at code 0 in pass 1 \(first $&first, changes $&flips\)
  quit 1
end

* Find the crossing at code +1
let base = -0.0012
let step = 0.0004
let first = -1
let flips = 0
let last = 0
let k = 0
while k lt 10
  let tread = (12 + k + 0.5) * 83.3333n + 35n
  let index = floor(tread / 2n + 0.5)
  if index ge length(v(cmp))
    echo error: no decision at $&tread s
    quit 1
  end
  let decision = v(cmp)[index]
  let bit = decision gt 0.6
  if k gt 0
    if bit ne last
      let flips = flips + 1
    end
  end
  if bit
    if first lt 0
      let first = k
    end
  end
  let last = bit
  let k = k + 1
end
if (flips eq 1) and (first gt 0) and (last eq 1)
  let threshold = base + step * (first - 0.5)
  let below = base + step * (first - 1)
  set th1 = "$&threshold"
  let fine = step / 10
  let nextbase = below + fine
  set base1next = "$&nextbase"
  set step1next = "$&fine"
  echo pass 1, code +1: threshold $&threshold V
else
  echo error: no single crossing at code +1 in pass 1 \(first $&first, changes $&flips\)
  quit 1
end

* Find the crossing at code +31
let base = 0.008
let step = 0.003
let first = -1
let flips = 0
let last = 0
let k = 0
while k lt 10
  let tread = (23 + k + 0.5) * 83.3333n + 35n
  let index = floor(tread / 2n + 0.5)
  if index ge length(v(cmp))
    echo error: no decision at $&tread s
    quit 1
  end
  let decision = v(cmp)[index]
  let bit = decision gt 0.6
  if k gt 0
    if bit ne last
      let flips = flips + 1
    end
  end
  if bit
    if first lt 0
      let first = k
    end
  end
  let last = bit
  let k = k + 1
end
if (flips eq 1) and (first gt 0) and (last eq 1)
  let threshold = base + step * (first - 0.5)
  let below = base + step * (first - 1)
  set th2 = "$&threshold"
  let fine = step / 10
  let nextbase = below + fine
  set base2next = "$&nextbase"
  set step2next = "$&fine"
  echo pass 1, code +31: threshold $&threshold V
else
  echo error: no single crossing at code +31 in pass 1 \(first $&first, changes $&flips\)
  quit 1
end

* Find the crossing at code -31
let base = -0.035
let step = 0.003
let first = -1
let flips = 0
let last = 0
let k = 0
while k lt 10
  let tread = (34 + k + 0.5) * 83.3333n + 35n
  let index = floor(tread / 2n + 0.5)
  if index ge length(v(cmp))
    echo error: no decision at $&tread s
    quit 1
  end
  let decision = v(cmp)[index]
  let bit = decision gt 0.6
  if k gt 0
    if bit ne last
      let flips = flips + 1
    end
  end
  if bit
    if first lt 0
      let first = k
    end
  end
  let last = bit
  let k = k + 1
end
if (flips eq 1) and (first gt 0) and (last eq 1)
  let threshold = base + step * (first - 0.5)
  let below = base + step * (first - 1)
  set th3 = "$&threshold"
  let fine = step / 10
  let nextbase = below + fine
  set base3next = "$&nextbase"
  set step3next = "$&fine"
  echo pass 1, code -31: threshold $&threshold V
else
  echo error: no single crossing at code -31 in pass 1 \(first $&first, changes $&flips\)
  quit 1
end

* Run the fine pass
alterparam base0 = $base0next
alterparam step0 = $step0next
alterparam base1 = $base1next
alterparam step1 = $step1next
alterparam base2 = $base2next
alterparam step2 = $step2next
alterparam base3 = $base3next
alterparam step3 = $step3next
reset
tran 2n 3.75e-06
linearize v(cmp)

* Find the crossing at code 0
let base = $base0next
let step = $step0next
let first = -1
let flips = 0
let last = 0
let k = 0
while k lt 10
  let tread = (1 + k + 0.5) * 83.3333n + 35n
  let index = floor(tread / 2n + 0.5)
  if index ge length(v(cmp))
    echo error: no decision at $&tread s
    quit 1
  end
  let decision = v(cmp)[index]
  let bit = decision gt 0.6
  if k gt 0
    if bit ne last
      let flips = flips + 1
    end
  end
  if bit
    if first lt 0
      let first = k
    end
  end
  let last = bit
  let k = k + 1
end
if (flips le 1) and (last eq 1)
  let threshold = base + step * (first - 0.5)
  let below = base + step * (first - 1)
  set th0 = "$&threshold"
  echo pass 2, code 0: threshold $&threshold V
else
  echo error: no single crossing at code 0 in pass 2 \(first $&first, changes $&flips\)
  quit 1
end

* Find the crossing at code +1
let base = $base1next
let step = $step1next
let first = -1
let flips = 0
let last = 0
let k = 0
while k lt 10
  let tread = (12 + k + 0.5) * 83.3333n + 35n
  let index = floor(tread / 2n + 0.5)
  if index ge length(v(cmp))
    echo error: no decision at $&tread s
    quit 1
  end
  let decision = v(cmp)[index]
  let bit = decision gt 0.6
  if k gt 0
    if bit ne last
      let flips = flips + 1
    end
  end
  if bit
    if first lt 0
      let first = k
    end
  end
  let last = bit
  let k = k + 1
end
if (flips le 1) and (last eq 1)
  let threshold = base + step * (first - 0.5)
  let below = base + step * (first - 1)
  set th1 = "$&threshold"
  echo pass 2, code +1: threshold $&threshold V
else
  echo error: no single crossing at code +1 in pass 2 \(first $&first, changes $&flips\)
  quit 1
end

* Find the crossing at code +31
let base = $base2next
let step = $step2next
let first = -1
let flips = 0
let last = 0
let k = 0
while k lt 10
  let tread = (23 + k + 0.5) * 83.3333n + 35n
  let index = floor(tread / 2n + 0.5)
  if index ge length(v(cmp))
    echo error: no decision at $&tread s
    quit 1
  end
  let decision = v(cmp)[index]
  let bit = decision gt 0.6
  if k gt 0
    if bit ne last
      let flips = flips + 1
    end
  end
  if bit
    if first lt 0
      let first = k
    end
  end
  let last = bit
  let k = k + 1
end
if (flips le 1) and (last eq 1)
  let threshold = base + step * (first - 0.5)
  let below = base + step * (first - 1)
  set th2 = "$&threshold"
  echo pass 2, code +31: threshold $&threshold V
else
  echo error: no single crossing at code +31 in pass 2 \(first $&first, changes $&flips\)
  quit 1
end

* Find the crossing at code -31
let base = $base3next
let step = $step3next
let first = -1
let flips = 0
let last = 0
let k = 0
while k lt 10
  let tread = (34 + k + 0.5) * 83.3333n + 35n
  let index = floor(tread / 2n + 0.5)
  if index ge length(v(cmp))
    echo error: no decision at $&tread s
    quit 1
  end
  let decision = v(cmp)[index]
  let bit = decision gt 0.6
  if k gt 0
    if bit ne last
      let flips = flips + 1
    end
  end
  if bit
    if first lt 0
      let first = k
    end
  end
  let last = bit
  let k = k + 1
end
if (flips le 1) and (last eq 1)
  let threshold = base + step * (first - 0.5)
  let below = base + step * (first - 1)
  set th3 = "$&threshold"
  echo pass 2, code -31: threshold $&threshold V
else
  echo error: no single crossing at code -31 in pass 2 \(first $&first, changes $&flips\)
  quit 1
end

* Report magnitudes in mV
let th0 = $th0
let th1 = $th1
let th2 = $th2
let th3 = $th3
let span_mv = 1000 * min(abs(th2 - th0), abs(th3 - th0))
let step_code1_mv = 1000 * abs(th1 - th0)
let mean_step_mv = span_mv / 31
print span_mv step_code1_mv mean_step_mv
.endc

.end
