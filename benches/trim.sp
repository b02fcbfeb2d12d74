costap tap buffer trim, codes 0 to 31 on ph16 of the locked line

.include ../cells/delay_cell.spice
.include ../cells/interpolator.spice
.include ../cells/core.spice
.include ../cells/replica_bias.spice
.include ../cells/tap_buffer.spice
.include ../cells/capture_latch.spice
.include ../cells/tap_tee.spice

* line control and trim code, both set by the control block
.param vctrl_set=0.4
.param code=16
.param period=781.25p
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16) - 2*floor(code/32)}

* supplies and enable
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
ven en 0 {vdd}

* line control
vctrl vctrl 0 {vctrl_set}

* trim bits
vtrim0 trim0 0 {bit0 * vdd}
vtrim1 trim1 0 {bit1 * vdd}
vtrim2 trim2 0 {bit2 * vdd}
vtrim3 trim3 0 {bit3 * vdd}
vtrim4 trim4 0 {bit4 * vdd}

* Reference, 1280 MHz through 50 ohm with 30 ps edges. It starts high so that the trim node of the
* buffer under test starts low, where the floating nodes of its bank start inside their swing.
vref_p ref_p_source 0 pulse({vdd} 0 50p 30p 30p {period / 2 - 30p} {period})
vref_n ref_n_source 0 pulse(0 {vdd} 50p 30p 30p {period / 2 - 30p} {period})
rref_p ref_p_source ref_p 50
rref_n ref_n_source ref_n 50

* bias and line
xbias vctrl vbn vbn vbd vbd en vdd 0 replica_bias
xcore ref_p ref_n vctrl vbn vbd vdd vdd 0
+ ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ph4p ph4n ph5p ph5n ph6p ph6n ph7p ph7n
+ ph8p ph8n ph9p ph9n ph10p ph10n ph11p ph11n ph12p ph12n ph13p ph13n ph14p ph14n ph15p ph15n
+ ph16p ph16n ph17p ph17n ph18p ph18n ph19p ph19n ph20p ph20n ph21p ph21n ph22p ph22n ph23p ph23n
+ ph24p ph24n ph25p ph25n ph26p ph26n ph27p ph27n ph28p ph28n ph29p ph29n ph30p ph30n ph31p ph31n
+ ph32p ph32n dum0p dum0n dum1p dum1n dum2p dum2n dum3p dum3n dum4p dum4n dum5p dum5n dum6p dum6n
+ dum7p dum7n dum8p dum8n dum9p dum9n dum10p dum10n dum11p dum11n dum12p dum12n dum13p dum13n
+ core

* buffer under test on its own supply branch, so that its current can be read
vbuffer vdd vdd_buffer 0
xdut ph16p ph16n out en trim0 trim1 trim2 trim3 trim4 vdd_buffer 0 tap_buffer

* its load in the macro: a capture latch with the clock held low, a tee and 2 fF of wire (estimate)
xlatch out 0 vref q vddd 0 capture_latch
xtee out tee vdd 0 tap_tee
cw_out out 0 2f

* the latch reference, this latch's share of the shared divider and decoupling
xref_top vddd vref 0 rppd w=0.5u l=1270u b=0
xref_bottom vref ref_switch 0 rppd w=0.5u l=1270u b=0
xref_switch ref_switch en 0 0 sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xref_cap vref 0 cap_cmim w=6.35u l=6.35u

* every other output into a powered copy of the buffer input stage
xload0 ph0p ph0n en vdd 0 tap_input
xload1 ph1p ph1n en vdd 0 tap_input
xload2 ph2p ph2n en vdd 0 tap_input
xload3 ph3p ph3n en vdd 0 tap_input
xload4 ph4p ph4n en vdd 0 tap_input
xload5 ph5p ph5n en vdd 0 tap_input
xload6 ph6p ph6n en vdd 0 tap_input
xload7 ph7p ph7n en vdd 0 tap_input
xload8 ph8p ph8n en vdd 0 tap_input
xload9 ph9p ph9n en vdd 0 tap_input
xload10 ph10p ph10n en vdd 0 tap_input
xload11 ph11p ph11n en vdd 0 tap_input
xload12 ph12p ph12n en vdd 0 tap_input
xload13 ph13p ph13n en vdd 0 tap_input
xload14 ph14p ph14n en vdd 0 tap_input
xload15 ph15p ph15n en vdd 0 tap_input
xload17 ph17p ph17n en vdd 0 tap_input
xload18 ph18p ph18n en vdd 0 tap_input
xload19 ph19p ph19n en vdd 0 tap_input
xload20 ph20p ph20n en vdd 0 tap_input
xload21 ph21p ph21n en vdd 0 tap_input
xload22 ph22p ph22n en vdd 0 tap_input
xload23 ph23p ph23n en vdd 0 tap_input
xload24 ph24p ph24n en vdd 0 tap_input
xload25 ph25p ph25n en vdd 0 tap_input
xload26 ph26p ph26n en vdd 0 tap_input
xload27 ph27p ph27n en vdd 0 tap_input
xload28 ph28p ph28n en vdd 0 tap_input
xload29 ph29p ph29n en vdd 0 tap_input
xload30 ph30p ph30n en vdd 0 tap_input
xload31 ph31p ph31n en vdd 0 tap_input
xload32 ph32p ph32n en vdd 0 tap_input
xdummy0 dum0p dum0n en vdd 0 tap_input
xdummy1 dum1p dum1n en vdd 0 tap_input
xdummy2 dum2p dum2n en vdd 0 tap_input
xdummy3 dum3p dum3n en vdd 0 tap_input
xdummy4 dum4p dum4n en vdd 0 tap_input
xdummy5 dum5p dum5n en vdd 0 tap_input
xdummy6 dum6p dum6n en vdd 0 tap_input
xdummy7 dum7p dum7n en vdd 0 tap_input
xdummy8 dum8p dum8n en vdd 0 tap_input
xdummy9 dum9p dum9n en vdd 0 tap_input
xdummy10 dum10p dum10n en vdd 0 tap_input
xdummy11 dum11p dum11n en vdd 0 tap_input
xdummy12 dum12p dum12n en vdd 0 tap_input
xdummy13 dum13p dum13n en vdd 0 tap_input

.options klu noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let period = 781.25e-12
let target = period * 1e12

* Find the vctrl that sets the span ph32 - ph0 of the third reference edge to one period within
* 5 ps. The span goes nearly as 1/(v0 - vctrl), so the secant runs on 1/span through the last two
* trials that gave a span. A line too slow to give three edges on both outputs gives none, and the
* next trial is then halfway back to the last one that did.
set trial = 0.1
set next_trial = 0.35
set runs = 0
set valid_runs = 0
set last_vctrl = 0
set last_inverse = 0
set found = 0
while $runs lt 8

  * simulate one trial
  alterparam vctrl_set = $trial
  reset
  save v(vdd) v(ph0p) v(ph0n) v(ph32p) v(ph32n) v(out)
  tran 10p 3.6n 0 10p
  rusage time
  let runs = $runs + 1
  set runs = "$&runs"

  * count the rising crossings first, so that no measure fails
  let first = v(ph0p) - v(ph0n)
  let last = v(ph32p) - v(ph32n)
  let points = length(first)
  let first_up = (first[1,points-1] gt 0) - (first[0,points-2] gt 0)
  let last_up = (last[1,points-1] gt 0) - (last[0,points-2] gt 0)
  let first_count = mean(first_up gt 0) * (points - 1)
  let last_count = mean(last_up gt 0) * (points - 1)
  if first_count ge 3 and last_count ge 3
    meas tran first_edge when first=0 rise=3 > /dev/null
    meas tran last_edge when last=0 rise=3 > /dev/null
    let span_ps = (last_edge - first_edge) * 1e12
    set span = "$&span_ps"
    echo "search run $runs: vctrl $trial V, span $span ps"
    let error_ps = abs(span_ps - target)
    if error_ps le 5
      set found = 1
      break
    end

    * keep the last two spans as points of 1/span against vctrl
    set older_vctrl = $last_vctrl
    set older_inverse = $last_inverse
    set last_vctrl = $trial
    let inverse = 1 / span_ps
    set last_inverse = "$&inverse"
    let valid_runs = $valid_runs + 1
    set valid_runs = "$&valid_runs"
    if $valid_runs eq 1
      set trial = $next_trial
      continue
    end
    let next = $last_vctrl + (1 / target - $last_inverse) * ($last_vctrl - $older_vctrl) / ($last_inverse - $older_inverse)
  else
    echo "search run $runs: vctrl $trial V, fewer than three edges on ph0 or ph32"
    if $valid_runs eq 0
      echo "search: the first trial gives no span"
      quit 1
    end
    let next = ($trial + $last_vctrl) / 2
  end
  if next gt v(vdd)[0] - 0.1
    let next = v(vdd)[0] - 0.1
  end
  if next lt 0.02
    let next = 0.02
  end
  set trial = "$&next"
end

* Stop without waveforms when no vctrl was found, so that the post script fails.
if $found eq 0
  echo "search: no vctrl within 5 ps of one period in 8 runs"
  quit 1
end
echo "vctrl = $trial"
echo "search_span_ps = $span"

* Find the first rising output edge of the accepted run after 1.95 ns. An earlier edge comes from
* the first reference edge, out of a line still leaving its DC start.
let output = v(out) - v(vdd)[0] / 2
let late = time gt 1.95e-9
let output_up = ((output[1,points-1] gt 0) - (output[0,points-2] gt 0)) * late[1,points-1]
let output_count = mean(output_up gt 0) * (points - 1)
if output_count lt 1
  echo "steps: the buffer output does not rise after 1.95 ns at the accepted vctrl"
  quit 1
end
meas tran output_edge when output=0 rise=1 td=1.95n

* Step the code with the line held at the found vctrl, each code from its own operating point
* because a bank switch that opens in a transient dumps its channel charge on the floating bottom
* plate. Each run ends 80 ps after the next output edge. The buffer starts to follow its input only
* about 2 ns after the DC start at the slow corners, and at ss_hot that first edge lost a third of
* the range above mid-code.
let stop = output_edge + period + 80e-12
set stop_time = "$&stop"
alterparam vctrl_set = $trial
shell rm -f trim_waves.txt
set appendwrite
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $code
  reset
  save v(vdd) v(ref_p) v(ref_n) v(ph16p) v(ph16n) v(out) vbuffer#branch
  * 5 ps: with 10 ps the line moved by 0.66 ps from code to code at ff_cold
  tran 5p $stop_time 0 5p
  rusage time
  let code_column = 0 * time + $code
  wrdata trim_waves.txt code_column v(vdd) v(ref_p) v(ref_n) v(ph16p) v(ph16n) v(out) i(vbuffer)
end

* Run mid-code over four periods for the input edge, the output swing and the supply current.
alterparam code = 16
reset
save v(vdd) v(ref_p) v(ref_n) v(ph16p) v(ph16n) v(out) vbuffer#branch
tran 10p 4n 0 10p
rusage time
unset appendwrite
wrdata trim_middle.txt v(vdd) v(ref_p) v(ref_n) v(ph16p) v(ph16n) v(out) i(vbuffer)
.endc

.end
