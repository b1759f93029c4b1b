packet block testbench: charge per packet, steering node and headroom
.param iref=11u period=40n tfirst=10n tedge=1n tover=0.3n
.param vth_level=1.0
.csparam iref={iref} period={period} tfirst={tfirst} supply={vdd}

* The charge figure needs 0.01 %. At the default reltol it moves by up to 0.04 %,
* at 1e-4 by 0.003 % against 1e-5.
.options reltol=1e-4

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vth vth 0 {vth_level} AC 1

* STEERING PATTERNS
* Each bit pattern repeats every 10 periods. The rising side of a transition leads the falling
* side by tover, so b and bb are both high for about 0.3 ns, as at the retime buffers.
* Density 0.3, bits 1100100000
Vb3a b3_top b3_mid PULSE(0 {vdd} {tfirst} {tedge} {tedge} {2*period-tedge+tover} {10*period})
Vb3b b3_mid 0 PULSE(0 {vdd} {tfirst+4*period} {tedge} {tedge} {period-tedge+tover} {10*period})
Rb3 b3_top b3 50
Vbb3a bb3_top bb3_mid PULSE({vdd} 0 {tfirst+tover} {tedge} {tedge} {2*period-tedge-tover} {10*period})
Vbb3b bb3_mid 0 PULSE(0 {-vdd} {tfirst+4*period+tover} {tedge} {tedge} {period-tedge-tover} {10*period})
Rbb3 bb3_top bb3 50

* Density 0.5, bits 1110010100
Vb5a b5_top b5_mid PULSE(0 {vdd} {tfirst} {tedge} {tedge} {3*period-tedge+tover} {10*period})
Vb5b b5_mid b5_low PULSE(0 {vdd} {tfirst+5*period} {tedge} {tedge} {period-tedge+tover} {10*period})
Vb5c b5_low 0 PULSE(0 {vdd} {tfirst+7*period} {tedge} {tedge} {period-tedge+tover} {10*period})
Rb5 b5_top b5 50
Vbb5a bb5_top bb5_mid PULSE({vdd} 0 {tfirst+tover} {tedge} {tedge} {3*period-tedge-tover} {10*period})
Vbb5b bb5_mid bb5_low PULSE(0 {-vdd} {tfirst+5*period+tover} {tedge} {tedge} {period-tedge-tover} {10*period})
Vbb5c bb5_low 0 PULSE(0 {-vdd} {tfirst+7*period+tover} {tedge} {tedge} {period-tedge-tover} {10*period})
Rbb5 bb5_top bb5 50

* MIRROR COPIES INTO THE PACKETS
* Each packet takes ipk and icn from copies in a pmirror block, and one block
* feeds two packets. The replica bias sets vg, and a follower pair over two
* reference legs feeds each block's masters, as the bias core does at k = 1.
* The ammeters give each packet's own input current for its charge figure.
ibias vdd vg 5u
ven enin 0 {vdd}
ren enin en 50
vrs rsin 0 {vdd}
rrs rsin rsel 50
vvs vsin 0 0
rvs vsin vsel 50
xrep vg en vdd vss replica_bias
xfol_a vg dfuse_a bl_a dref_a rn_a vss follower_pair
xbl_a bl_a rsel vsel vss ref_leg
xrn_a rn_a rsel vsel vss ref_leg
xma vdd vss vg dfuse_a dref_a ipk3m_m ipk5m_m icn3m icn5m vsel rsel pmirror
xfol_b vg dfuse_b bl_b dref_b rn_b vss follower_pair
xbl_b bl_b rsel vsel vss ref_leg
xrn_b rn_b rsel vsel vss ref_leg
xmb vdd vss vg dfuse_b dref_b ipk3l_m ipk5l_m icn3l icn5l vsel rsel pmirror
xfol_c vg dfuse_c bl_c dref_c rn_c vss follower_pair
xbl_c bl_c rsel vsel vss ref_leg
xrn_c rn_c rsel vsel vss ref_leg
xmc vdd vss vg dfuse_c dref_c ipk3h_m ipk5h_m icn3h icn5h vsel rsel pmirror
xfol_d vg dfuse_d bl_d dref_d rn_d vss follower_pair
xbl_d bl_d rsel vsel vss ref_leg
xrn_d rn_d rsel vsel vss ref_leg
xmd vdd vss vg dfuse_d dref_d ipkl_m ipkc_m icnl icnc vsel rsel pmirror

* PACKETS WITH HOLD AT VTH, 0.75 V AND 1.25 V
* hold from a source through 100 ohm, within 3 mV of its level
Vipk3m ipk3m_m ipk3m 0
Vhold3m hold3m_s 0 {vth_level}
Rhold3m hold3m_s hold3m 100
xd3m ipk3m icn3m vth hold3m b3 bb3 vdd vss dump3m dump3m packet

Vipk5m ipk5m_m ipk5m 0
Vhold5m hold5m_s 0 {vth_level}
Rhold5m hold5m_s hold5m 100
xd5m ipk5m icn5m vth hold5m b5 bb5 vdd vss dump5m dump5m packet

Vipk3l ipk3l_m ipk3l 0
Vhold3l hold3l_s 0 0.75
Rhold3l hold3l_s hold3l 100
xd3l ipk3l icn3l vth hold3l b3 bb3 vdd vss dump3l dump3l packet

Vipk5l ipk5l_m ipk5l 0
Vhold5l hold5l_s 0 0.75
Rhold5l hold5l_s hold5l 100
xd5l ipk5l icn5l vth hold5l b5 bb5 vdd vss dump5l dump5l packet

Vipk3h ipk3h_m ipk3h 0
Vhold3h hold3h_s 0 1.25
Rhold3h hold3h_s hold3h 100
xd3h ipk3h icn3h vth hold3h b3 bb3 vdd vss dump3h dump3h packet

Vipk5h ipk5h_m ipk5h 0
Vhold5h hold5h_s 0 1.25
Rhold5h hold5h_s hold5h 100
xd5h ipk5h icn5h vth hold5h b5 bb5 vdd vss dump5h dump5h packet

* DUMP REGULATOR WITH ITS LOOP BROKEN
* The loop runs from dump through the amplifier and the follower gate back to
* dump. It is broken at the sense port: 1 MH keeps the operating point, and
* 1 F injects the test signal at the sense input, whose load is one gate.
* b held low, so the packet dumps. Open loop, a switching packet would slam
* dumpl to a rail in the transient.
Vipkl ipkl_m ipkl 0
Vholdl holdl_s 0 {vth_level}
Rholdl holdl_s holdl 100
Vthl vthl 0 {vth_level}
xdl ipkl icnl vthl holdl vss vdd vdd vss dumpl sensel packet
Lbreak dumpl sensel 1meg
Cinject sensel inject 1
Vinject inject 0 0 AC 1

* COMPARATOR DRIVE
* Decisions alternate high and low, and the high ones alternate between 1 mV and 100 mV. Every
* packet ends on a low decision of 100 mV, so a packet started on 1 mV would come out short if
* its width followed the decision time.
.param small=1m large=100m tswitch=10n rin=1k cin=5p

* The inputs step tswitch after each decision and settle through rin and cin for the rest of the
* period. The 1 mV level is raised by what is left of the step from the low level, so the input
* is 1 mV at the clock edge.
.param settle={exp(-(period-tswitch-tedge/2)/(rin*cin))}
.param low={vth_level-large}
.param high_small={vth_level+(small+large*settle)/(1-settle)}
.param high_large={vth_level+large}

* clock and reset
Vclk clk_top 0 PULSE(0 {vdd} {tfirst} {tedge} {tedge} {period/2-tedge} {period})
Rclk clk_top clk 50
Vrst rst_top 0 PWL(0 0 {tfirst} 0 {tfirst+tedge} {vdd})
Rrst rst_top rstb 50

* inputs, decisions repeat high 1 mV, low, high 100 mV, low
Vinpa inp_top inp_mid PULSE({low} {high_small} {tfirst+period+tswitch} {tedge} {tedge} {period-tedge} {2*period})
Vinpb inp_mid 0 PULSE(0 {high_large-high_small} {tfirst+3*period+tswitch} {tedge} {tedge} {period-tedge} {4*period})
Rinp inp_top inp {rin}
Cinp inp 0 {cin}
Vinn inn_top 0 {vth_level}
Rinn inn_top inn {rin}
Cinn inn 0 {cin}

* chain
xclkbuf clk ckon vdd vss ck clkbuf
vckon ckon_s 0 {vdd}
rckon ckon_s ckon 50
xstrongarm inp inn ck vdd vss sb rb strongarm
xlatch sb rb vdd vss q qb sr_latch
xretime q ck rstb vdd vss bc bbc retime
* controller input on b
xcount bc vss vss vdd vdd bcn sky130_fd_sc_hd__inv_1
Vipkc ipkc_m ipkc 0
Vholdc holdc_s 0 {vth_level}
Rholdc holdc_s holdc 100
xdc ipkc icnc vth holdc bc bbc vdd vss dumpc dumpc packet

.control
set num_threads=1

* devices of the headroom figure, found by their nets in this run's cells
shell python3 $ROOT/benches/probes.py cells.spice probes.ngs mma=xd3l:packet:ipk:mid_master:vss mcm=xd3l:packet:icn:ipk:mid_master mou=xd3l:packet:ipk:mid_output:vss mco=xd3l:packet:icn:x:mid_output mbi=xd3l:packet:bias:bias:vss mkeep=xd3l:packet:ipk:dump:vss mamp1=xd3l:packet:vth:load:tail mamp2=xd3l:packet:sense:drive:tail mtail=xd3l:packet:ipk:tail:vss mfol=xd3l:packet:drive:vdd:dump mload1=xd3l:packet:load:load:vdd mload2=xd3l:packet:load:drive:vdd
source probes.ngs
* one save a vector, since a long save line is cut
foreach device $probe_devices
  save {$device}[vds] {$device}[vdsat]
end

* saved vectors
save i(vhold3m) i(vhold5m) i(vhold3l) i(vhold5l) i(vhold3h) i(vhold5h)
save xd3m.x xd5m.x dump3m dumpl sensel
save i(vholdc) v(bc)
save i(vipk3m) i(vipk5m) i(vipk3l) i(vipk5l) i(vipk3h) i(vipk5h) i(vipkc)
* dump regulator, closed loop from vth with the packet dumped
ac dec 20 100k 10g
let dump_low = 1e30
let dump_peak = 1e30
let dump_band = 1e30
meas ac dump_low find vdb(dump3m) at=100k
meas ac dump_peak max vdb(dump3m)
let dump_corner = dump_low - 3
meas ac dump_band when vdb(dump3m)=$&dump_corner
let ac_failed = 0
if max(dump_low, max(dump_peak, dump_band)) > 1e29
  let ac_failed = 1
end
let peaking = dump_peak - dump_low
let bandwidth = dump_band/1e6

* 1 MH and 1 F leave the transient's matrix ill-conditioned: at slow Newton
* took ten times the iterations. The break is joined for the transient.
alter lbreak = 1n
alter cinject = 1p
* 0.5 ns steps at most: 35% less CPU than 0.1 ns, charge within 0.003%
tran 0.1n 1240n 0 0.5n

* loop gain, packet dumping, b low at the operating point
* Sourcing a script clears ngspice's save list, so it comes after the
* transient, on the ac plot.
setplot ac1
set loop_out = dumpl
set loop_in = sensel
source $ROOT/benches/loop_gain.ngs
setplot tran1

let failed = ac1.ac_failed
let peaking = ac1.peaking
let bandwidth = ac1.bandwidth
let phase_margin = ac1.phase_margin
let unity_mhz = ac1.unity_mhz
let loop_low = ac1.loop_low

* charge per packet over 20 whole periods
let window_start = tfirst + 10.5*period
let window_stop = window_start + 20*period
if window_stop > time[length(time) - 1]
  let failed = failed + 1
end
* against 2.5 times the packet's own mean input current
foreach case 3m 5m 3l 5l 3h 5h
  let q{$case} = 1e30
  let a{$case} = 1e30
  meas tran q{$case} integ i(vhold{$case}) from=$&window_start to=$&window_stop
  meas tran a{$case} integ i(vipk{$case}) from=$&window_start to=$&window_stop
  let charge = max(q{$case}, a{$case})
  if charge > 1e29
    let failed = failed + 1
  end
  let qp{$case} = 2.5*a{$case}/20
end
let error3m = 100*(-q3m/6/qp3m - 1)
let error5m = 100*(-q5m/10/qp5m - 1)
let error3l = 100*(-q3l/6/qp3l - 1)
let error5l = 100*(-q5l/10/qp5l - 1)
let error3h = 100*(-q3h/6/qp3h - 1)
let error5h = 100*(-q5h/10/qp5h - 1)
let ipk_min = 1e6*min(a3m, min(a5m, min(a3l, min(a5l, min(a3h, a5h)))))/20/period
let ipk_max = 1e6*max(a3m, max(a5m, max(a3l, max(a5l, max(a3h, a5h)))))/20/period
let worst = max(abs(error3m), abs(error5m))
let worst_low = max(abs(error3l), abs(error5l))
let worst_high = max(abs(error3h), abs(error5h))

* steering node, 10 ns before each edge
let x_step = 0
foreach case 3m 5m
  let x_high = -1e30
  let x_low = 1e30
  let bit = 10
  while bit < 30
    let t_sample = tfirst + (bit + 0.75)*period
    let x_sample = 1e30
    meas tran x_sample find v(xd{$case}.x) at=$&t_sample
    if x_sample > 1e29
      let failed = failed + 1
    else
      let x_high = max(x_high, x_sample)
      let x_low = min(x_low, x_sample)
    end
    let bit = bit + 1
  end
  let x_step = max(x_step, 1000*(x_high - x_low))
end

* comparator chain, decisions 10 to 29 on b
let chain_start = tfirst + 10*period
let chain_stop = chain_start + 20*period
if chain_stop > time[length(time) - 1]
  let failed = failed + 1
end
let bit = 10
while bit < 30
  let t_sample = tfirst + (bit + 1)*period
  let b_sample = 1e30
  meas tran b_sample find v(bc) at=$&t_sample
  if b_sample > 1e29
    let failed = failed + 1
  else
    let expected = 1 - (bit - 2*floor(bit/2))
    if (b_sample > supply/2) ne expected
      let failed = failed + 1
    end
  end
  let bit = bit + 1
end

* comparator chain, one packet in each pair of periods
let q_small = 0
let q_large = 0
let bit = 10
while bit < 30
  let t_from = tfirst + bit*period
  let t_to = t_from + 2*period
  let q_pair = 1e30
  meas tran q_pair integ i(vholdc) from=$&t_from to=$&t_to
  if q_pair > 1e29
    let failed = failed + 1
  end
  if bit - 4*floor(bit/4) eq 2
    let q_small = q_small + q_pair
  else
    let q_large = q_large + q_pair
  end
  let bit = bit + 2
end
let a_chain = 1e30
meas tran a_chain integ i(vipkc) from=$&chain_start to=$&chain_stop
if a_chain > 1e29
  let failed = failed + 1
end
let qpacket = 2.5*a_chain/20
let charge_1mv = 100*(-q_small/5/qpacket - 1)
let charge_100mv = 100*(-q_large/5/qpacket - 1)
let timing_shift = abs(charge_1mv - charge_100mv)

* headroom at hold 0.75 V, one period to hold and one to dump
let headroom = 1e30
let t_hold = tfirst + 10.75*period
let t_dump = tfirst + 12.75*period
foreach device $probe_devices
  let margin = abs({$device}[vds]) - abs({$device}[vdsat])
  let margin_hold = 1e30
  let margin_dump = 1e30
  meas tran margin_hold find margin at=$&t_hold
  meas tran margin_dump find margin at=$&t_dump
  if max(margin_hold, margin_dump) > 1e29
    let failed = failed + 1
  end
  let headroom = min(headroom, 1000*min(margin_hold, margin_dump))
  unlet margin
end

* a measure that did not run gives failing figures
if failed > 0
  let worst = 100
  let error3m = 100
  let error5m = 100
  let worst_low = 100
  let worst_high = 100
  let x_step = 1000
  let headroom = -1000
  let ipk_min = 0
  let ipk_max = 0
  let peaking = 100
  let bandwidth = 0
  let phase_margin = -180
  let unity_mhz = 0
  let loop_low = -100
  let charge_1mv = 100
  let charge_100mv = 100
  let timing_shift = 100
end

echo measure_failures = $&failed
echo charge_error_pct = $&worst
echo charge_error_d03_pct = $&error3m
echo charge_error_d05_pct = $&error5m
echo charge_error_hold075_pct = $&worst_low
echo charge_error_hold125_pct = $&worst_high
echo x_step_mv = $&x_step
echo headroom_mv = $&headroom
echo ipk_min_ua = $&ipk_min
echo ipk_max_ua = $&ipk_max
echo dump_peaking_db = $&peaking
echo dump_bandwidth_mhz = $&bandwidth
echo dump_phase_margin_deg = $&phase_margin
echo dump_unity_mhz = $&unity_mhz
echo dump_loop_gain_db = $&loop_low
echo charge_1mv_pct = $&charge_1mv
echo charge_100mv_pct = $&charge_100mv
echo timing_shift_pct = $&timing_shift
.endc
.end
