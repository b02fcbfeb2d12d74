costap replica-bias loops from the preset level to lock
.include ../cells/core.spice
.include ../cells/delay_cell.spice
.include ../cells/interpolator.spice
.include ../cells/replica_bias.spice
.include ../cells/startup.spice

.param period=781.25p

* supplies and enable
vdd vdd 0 {vdd}
ven en 0 {vdd}

* reference through 50 ohm with 30 ps edges, static until 0.2 ns
vrefp refp_src 0 pulse(0 {vdd} 0.2n 30p 30p {period/2-30p} {period})
vrefn refn_src 0 pulse({vdd} 0 0.2n 30p 30p {period/2-30p} {period})
rrefp refp_src ref_p 50
rrefn refn_src ref_n 50

* line control, set by the control block
vctl vctrl 0 0.5

* the start-up's preset level, held in its preset state
vpre pre 0 {vdd}
vpreb preb 0 0
xlevel pre preb level lift vdd 0 preset_level

* Both loops are broken at the replica tail gates. The inductors pass the operating point and are
* shorted for the transients, which run with the loops closed.
xbias vctrl vbn vsense vbd vsensed en vdd 0 replica_bias
lline vbn vsense 1k
cline vsense inject_line 1
vline inject_line 0 dc 0 ac 0
ldrive vbd vsensed 1k
cdrive vsensed inject_drive 1
vdrive inject_drive 0 dc 0 ac 0

* the line and the drivers load vbn and vbd
xcore ref_p ref_n vctrl vbn vbd vdd vdd 0
+ ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ph4p ph4n ph5p ph5n ph6p ph6n ph7p ph7n ph8p ph8n
+ ph9p ph9n ph10p ph10n ph11p ph11n ph12p ph12n ph13p ph13n ph14p ph14n ph15p ph15n ph16p ph16n ph17p ph17n
+ ph18p ph18n ph19p ph19n ph20p ph20n ph21p ph21n ph22p ph22n ph23p ph23n ph24p ph24n ph25p ph25n ph26p ph26n
+ ph27p ph27n ph28p ph28n ph29p ph29n ph30p ph30n ph31p ph31n ph32p ph32n dum0p dum0n dum1p dum1n dum2p dum2n
+ dum3p dum3n dum4p dum4n dum5p dum5n dum6p dum6n dum7p dum7n dum8p dum8n dum9p dum9n dum10p dum10n dum11p dum11n
+ dum12p dum12n dum13p dum13n
+ core

* A line cell and a driver outside the core carry the tail currents that the bench compares, because
* the drawn core's devices cannot be probed. Their inputs are steered by ph16, like those of the core.
xprobe_line ph16p ph16n probe_lp probe_ln vctrl vbn vdd 0 delay_cell
xprobe_drive ph16p ph16n probe_dp probe_dn vctrl vbd vdd 0 tap_driver

.control
set num_threads=1
save v(level) v(vctrl) v(vbn) v(vsense) v(vbd) v(vsensed) v(xbias.vrep) v(xbias.vdrep)
save v(xprobe_line.tail) v(xprobe_drive.tail) v(xcore.t0p) v(xcore.t0n) v(xcore.t4p) v(xcore.t4n) v(xcore.t8p) v(xcore.t8n)
save @n.xprobe_line.xtail.nsg13_lv_nmos[ids] @n.xprobe_drive.xtail.nsg13_lv_nmos[ids]

* read the preset level
op
set preset = $&v(level)
echo "vpre_v = $preset"

* Find the lock point, where t0 to t8 spans one period, by secant steps on the log of the span.
* The span is taken as t0 to t4 plus t4 to t8, so that neither half can wrap past a period.
alter lline 1e-12
alter ldrive 1e-12
set level = $preset
set previous = 0
set previous_log = 0
set step = 0
set miss = 1
while $miss gt 0.002
  alter vctl dc = $level
  tran 10p 4n
  let line0 = v(xcore.t0p) - v(xcore.t0n)
  let line4 = v(xcore.t4p) - v(xcore.t4n)
  let line8 = v(xcore.t8p) - v(xcore.t8n)
  let span_log = 100
  meas tran edge0 when line0=0 rise=3
  meas tran edge4 when line4=0 rise=1 td=$&edge0
  meas tran edge8 when line8=0 rise=1 td=$&edge4
  let span_log = ln((edge8 - edge0) / 781.25e-12)
  if span_log gt 50
    echo "bias: the line gave no edges at vctrl $level"
    quit 1
  end
  echo "span at vctrl $level: $&span_log (log of periods)"

  * The first step takes the span's log to fall by about 4 per volt. Steps are kept within 0.15 V.
  if $step = 0
    let next = $level - span_log / 4
  else
    let next = $level - span_log * ($level - $previous) / (span_log - $previous_log)
  end
  let high = $level + 0.15
  let low = $level - 0.15
  let next = next * (next le high) * (next ge low) + high * (next gt high) + low * (next lt low)
  set previous = $level
  set previous_log = $&span_log
  set level = $&next
  let step = $step + 1
  set step = $&step
  let miss = abs(span_log)
  set miss = $&miss
  let failed = (step ge 10) * (miss gt 0.002)
  if failed
    echo "bias: no lock point within 10 steps, last span log $previous_log"
    quit 1
  end
  destroy all
end
set lock = $previous
echo "lock_vctrl_v = $lock"
alter lline 1k
alter ldrive 1k

* Take each loop at the preset level, half way and at lock. Loop gain is minus the ratio of the tail
* gate net to its broken side.
let middle = ($preset + $lock) / 2
set middle = $&middle
foreach point $preset $middle $lock
  alter vctl dc = $point
  op
  let line_current = @n.xprobe_line.xtail.nsg13_lv_nmos[ids]
  let driver_current = @n.xprobe_drive.xtail.nsg13_lv_nmos[ids]
  let ratio = driver_current / line_current
  let line_offset = 1000 * (v(xbias.vrep) - v(vctrl))
  let driver_offset = 1000 * (v(xbias.vdrep) - v(vctrl))
  echo "vctrl_v = $point"
  echo "line_tail_v = $&v(xprobe_line.tail)"
  echo "driver_tail_v = $&v(xprobe_drive.tail)"
  let line_ua = 1e6 * line_current
  let driver_ua = 1e6 * driver_current
  echo "line_tail_ua = $&line_ua"
  echo "driver_tail_ua = $&driver_ua"
  echo "driver_ratio = $&ratio"
  echo "line_replica_offset_mv = $&line_offset"
  echo "driver_replica_offset_mv = $&driver_offset"

  alter vline ac = 1
  alter vdrive ac = 0
  ac dec 20 1e5 1e11
  let loop_db = db(-v(vbn) / v(vsense))
  let loop_deg = 180 / pi * cph(-v(vbn) / v(vsense))
  let dc_db = loop_db[0]
  echo "line_loop_dc_db = $&dc_db"
  meas ac line_unity when loop_db=0 fall=1
  meas ac line_deg find loop_deg at=line_unity
  let margin = 180 + line_deg
  let unity_mhz = line_unity / 1e6
  echo "unity_mhz = $&unity_mhz"
  echo "phase_margin_deg = $&margin"

  * The driver replica cannot reach vctrl at the lowest levels, where its pair runs out of
  * headroom. Its loop is then railed and has no crossing, and the bench says so.
  alter vline ac = 0
  alter vdrive ac = 1
  ac dec 20 1e5 1e11
  let loop_db = db(-v(vbd) / v(vsensed))
  let loop_deg = 180 / pi * cph(-v(vbd) / v(vsensed))
  let dc_db = loop_db[0]
  echo "driver_loop_dc_db = $&dc_db"
  if dc_db gt 0
    meas ac drive_unity when loop_db=0 fall=1
    meas ac drive_deg find loop_deg at=drive_unity
    let margin = 180 + drive_deg
    let unity_mhz = drive_unity / 1e6
    echo "unity_mhz = $&unity_mhz"
    echo "phase_margin_deg = $&margin"
  else
    echo "driver loop railed at vctrl $point, no crossing"
  end
  destroy all
end
rusage all
.endc
.end
