sar10 comparator trim span
.include ../circuits/comparator.spice

.param vcm=0.65 vin=0.5
.param base0=0 step0=1m base1=0 step1=1m base2=0 step2=1m base3=0 step3=1m

* Supplies and reference
vdda vdda 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vref 100

* DAC drivers on the shared reference
* In the converter vref also feeds the drivers, whose plates sit at vref. A bare gate on
* this node made the transient stop with timestep too small at two crossings.
cdrivers vref 0 1p

* Clock through a buffer
vclk clks 0 pulse(0 {vdd} 41.417n 0.5n 0.5n 41.167n 83.333n)
rclk clks clkin 100
xbufn1 clkmid clkin 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbufp1 clkmid clkin vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbufn2 clkc clkmid 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbufp2 clkc clkmid vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Differential staircase at the converter input
* Each trim code holds for 11 clocks, one to settle and then ten levels base + step * k,
* one decision a clock. The levels move at falling clock edges, and cmp is read on the
* 2 ns output grid 35 ns after each rising edge.
vstair stair 0 pwl(
+ 0 0
+ 83.333n 0 84.333n {base0}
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
evp inps vinnode stair 0 0.5
evn inns vinnode stair 0 -0.5
vinsrc vinnode 0 {vin}
rinp inps botp 100
rinn inns botn 100

* Array, attenuation capacitor and top-plate wiring
* One plate stands for the 1024 units of each array, so every threshold is referred
* to the converter input. The top plates start at vcm, as at the sampling instant.
xarrayp botp inp cap_cmim w=49.5u l=49.5u
xattp inp 0 cap_cmim w=23u l=23u
cwtopp inp 0 80f
xarrayn botn inn cap_cmim w=49.5u l=49.5u
xattn inn 0 cap_cmim w=23u l=23u
cwtopn inn 0 80f
.ic v(inp)={vcm} v(inn)={vcm}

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

* Set the coarse ranges of codes 0, +1, +31 and -31
* Each search runs a coarse pass and then a pass ten times finer inside the bracket
* that the coarse pass found. Code +1 starts at -0.4 mV, because the drawn core puts
* code 0 near +1.1 mV and code +1 one step of up to 1.4 mV above it.
let coarse_base = vector(4)
let coarse_step = vector(4)
let coarse_base[0] = -0.002
let coarse_step[0] = 0.0004
let coarse_base[1] = -0.0004
let coarse_step[1] = 0.0004
let coarse_base[2] = 0.010
let coarse_step[2] = 0.0035
let coarse_base[3] = -0.045
let coarse_step[3] = 0.0035
let here = vector(4)
let trim_point = vector(4)

* Search the thresholds here and then at the trim point, 27 C and 1.2 V
let point = 0
while point lt 2
  let base = coarse_base
  let step = coarse_step
  let threshold = vector(4)
  let pass = 0
  while pass lt 2

    * Load the staircase and run it
    let value = base[0]
    alterparam base0 = $&value
    let value = step[0]
    alterparam step0 = $&value
    let value = base[1]
    alterparam base1 = $&value
    let value = step[1]
    alterparam step1 = $&value
    let value = base[2]
    alterparam base2 = $&value
    let value = step[2]
    alterparam step2 = $&value
    let value = base[3]
    alterparam base3 = $&value
    let value = step[3]
    alterparam step3 = $&value
    if point eq 1
      alterparam vdd = 1.2
    end
    reset
    if point eq 1
      option temp=27
    end
    tran 2n 3.75e-06
    linearize v(cmp)

    * Find the single crossing of each code
    let code = 0
    while code lt 4
      let first = -1
      let flips = 0
      let last = 0
      let k = 0
      while k lt 10
        let tread = (1 + 11 * code + k + 0.5) * 83.3333n + 35n
        let index = floor(tread / 2n + 0.5)
        if index ge length(v(cmp))
          echo error: no decision at $&tread s
          quit 1
        end
        let bit = v(cmp)[index] gt 0.6
        if (k gt 0) and (bit ne last)
          let flips = flips + 1
        end
        if bit and (first lt 0)
          let first = k
        end
        let last = bit
        let k = k + 1
      end
      if pass eq 0
        let found = (flips eq 1) and (first gt 0) and (last eq 1)
      else
        let found = (flips le 1) and (first ge 0) and (last eq 1)
      end
      if found eq 0
        echo error: no single crossing for code $&code in pass $&pass at point $&point \(first $&first, changes $&flips\)
        quit 1
      end
      let threshold[code] = base[code] + step[code] * (first - 0.5)
      let below = base[code] + step[code] * (first - 1)
      let step[code] = step[code] / 10
      let base[code] = below + step[code]
      let value = threshold[code]
      echo point $&point, pass $&pass, code $&code: threshold $&value V
      let code = code + 1
    end
    let pass = pass + 1
  end
  if point eq 0
    let here = threshold
  else
    let trim_point = threshold
  end
  let point = point + 1
end

* Report magnitudes in mV at the converter input
let span_mv = 1000 * min(abs(here[2] - here[0]), abs(here[3] - here[0]))
let step_code1_mv = 1000 * abs(here[1] - here[0])
let mean_step_mv = span_mv / 31
let trim_point_span_mv = 1000 * min(abs(trim_point[2] - trim_point[0]), abs(trim_point[3] - trim_point[0]))
let trim_point_step_mv = 1000 * abs(trim_point[1] - trim_point[0])

* Report the drift of the weight, the full range over 62 codes, against the trim point
let weight = (here[2] - here[3]) / 62
let trim_point_weight = (trim_point[2] - trim_point[3]) / 62
let weight_drift_pct = 100 * (weight / trim_point_weight - 1)
print span_mv step_code1_mv mean_step_mv trim_point_span_mv trim_point_step_mv weight_drift_pct
.endc

.end
