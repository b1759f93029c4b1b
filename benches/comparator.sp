comparator chain: decision time, wrong decisions and steering overlap

.param vdd=1.8

* Keep reltol at 1e-4. At the default of 1e-3 the solver error on nodes near 2 V exceeds a 1 mV input,
* and ss at 1.98 V and -40 C then decided four 1 mV steps wrong.
.option reltol=1e-4

* SUPPLY AND CLOCK
vsup vdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 10n 1n 1n 19n 40n)
rclk clksrc clk 50
vrst rstsrc 0 pwl(0 0 50n 0 51n {vdd})
rrst rstsrc rstb 50

* INPUTS
* Each step holds for three clocks and is judged on its last one, after 20 time constants of settling.
* Common mode 0.75, 1.0 and 1.25 V, each with +100m -1m +1m -100m +1m -1m of differential input.
vcm cm 0 pwl(0 0.75 830n 0.75 831n 1.0 1550n 1.0 1551n 1.25)
vdp srcp cm pwl(0 -0.05 110n -0.05 111n 0.05 230n 0.05 231n -0.0005 350n -0.0005 351n 0.0005 470n 0.0005 471n -0.05
+ 590n -0.05 591n 0.0005 710n 0.0005 711n -0.0005 830n -0.0005 831n 0.05 950n 0.05 951n -0.0005 1070n -0.0005 1071n 0.0005
+ 1190n 0.0005 1191n -0.05 1310n -0.05 1311n 0.0005 1430n 0.0005 1431n -0.0005 1550n -0.0005 1551n 0.05 1670n 0.05
+ 1671n -0.0005 1790n -0.0005 1791n 0.0005 1910n 0.0005 1911n -0.05 2030n -0.05 2031n 0.0005 2150n 0.0005 2151n -0.0005)
edn srcn cm srcp cm -1
rinp srcp inp 1k
cinp inp 0 5p
rinn srcn inn 1k
cinn inn 0 5p

* COMPARATOR CHAIN
xclkbuf clk ckon vdd 0 ck clkbuf
vckon ckon_s 0 {vdd}
rckon ckon_s ckon 50
xstrongarm inp inn ck vdd 0 sb rb strongarm
xlatch sb rb vdd 0 q qb sr_latch
xretime q ck rstb vdd 0 b bb retime

* LOADS
* Controller flip-flops on ck and b, steering gates on b and bb.
xckload1 ck 0 0 vdd vdd ckn1 sky130_fd_sc_hd__clkinv_1
xckload2 ck 0 0 vdd vdd ckn2 sky130_fd_sc_hd__clkinv_1
xckload3 ck 0 0 vdd vdd ckn3 sky130_fd_sc_hd__clkinv_1
xckload4 ck 0 0 vdd vdd ckn4 sky130_fd_sc_hd__clkinv_1
xckload5 ck 0 0 vdd vdd ckn5 sky130_fd_sc_hd__clkinv_1
xbload b 0 0 vdd vdd bn sky130_fd_sc_hd__inv_1
cgateb b 0 20f
cgatebb bb 0 20f

.control
set num_threads=1
save v(vdd) v(ck) v(sb) v(rb) v(b) v(bb)
tran 10p 2300n 0 200p
linearize v(vdd) v(ck) v(sb) v(rb) v(b) v(bb)

* LOGIC LEVELS
let dt = 10p
let half = mean(v(vdd))/2
let cklow = v(ck) lt half
let undecided = (v(sb) gt half) * (v(rb) gt half)
let bhigh = v(b) gt half
let overlap = (v(b) gt half) * (v(bb) gt half)
let gap = (v(b) lt half) * (v(bb) lt half)

* STEPS
compose diff values 0.1 (-0.001) 0.001 (-0.1) 0.001 (-0.001) 0.1 (-0.001) 0.001 (-0.1) 0.001 (-0.001) 0.1 (-0.001) 0.001 (-0.1) 0.001 (-0.001)
compose common values 0.75 0.75 0.75 0.75 0.75 0.75 1.0 1.0 1.0 1.0 1.0 1.0 1.25 1.25 1.25 1.25 1.25 1.25

* DECISIONS
let t1 = 0
let t100 = 0
let errors = 0
let i = 0
while i < 18
  let edge = 10.5n + 40n*(3*i + 5)
  let lo = floor((edge - 3n)/dt)
  let hi = lo + 800
  let start = lo + mean(cklow[lo,hi])*801
  let first = floor(start)
  let last = first + 1900
  let decision = mean(undecided[first,last])*1901*dt
  if decision gt 18.9n
    let decision = 1
  end
  if abs(diff[i]) lt 0.01
    if abs(common[i] - 1) gt 0.1
      if decision gt t1
        let t1 = decision
      end
    end
    let sample = floor(start + 30n/dt)
    if bhigh[sample] ne (diff[i] gt 0)
      let errors = errors + 1
    end
  else
    if decision gt t100
      let t100 = decision
    end
  end
  let i = i + 1
end

* STEERING OVERLAP
let smallest = 1
let rises = 0
let falls = 0
let k = 3
while k < 57
  let fall = 30.5n + 40n*k
  let lo = floor((fall - 2n)/dt)
  let hi = floor((fall + 10n)/dt)
  if bhigh[lo] ne bhigh[hi]
    if bhigh[hi] gt 0.5
      let rises = rises + 1
    else
      let falls = falls + 1
    end
    let width = (mean(overlap[lo,hi]) - mean(gap[lo,hi]))*(hi - lo + 1)*dt
    if width lt smallest
      let smallest = width
    end
  end
  let k = k + 1
end
* A gap anywhere after reset fails the figure, even away from a clock edge.
let released = floor(100n/dt)
let ending = length(gap) - 1
let gaps = mean(gap[released,ending])*(ending - released + 1)*dt
if gaps gt 0
  let smallest = -gaps
end
if rises lt 1
  let smallest = -1
end
if falls lt 1
  let smallest = -1
end

* FIGURES
let t_1mv_ns = t1*1e9
let t_100mv_ns = t100*1e9
let retime_overlap_ns = smallest*1e9
echo "t_1mv_ns = $&t_1mv_ns"
echo "t_100mv_ns = $&t_100mv_ns"
echo "errors = $&errors"
echo "retime_overlap_ns = $&retime_overlap_ns"
echo "overlap_rises = $&rises"
echo "overlap_falls = $&falls"
.endc

.end
