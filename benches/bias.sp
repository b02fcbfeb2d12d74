costap replica-bias loop stability
.include ../cells/core.spice
.include ../cells/delay_cell.spice
.include ../cells/interpolator.spice
.include ../cells/replica_bias.spice

* supplies and static reference
vdd vdd 0 {vdd}
ven en 0 {vdd}
vrefp ref_p 0 0
vrefn ref_n 0 {vdd}
vctl vctrl 0 {vctl}
.param vctl=0.50

* bias with its loop broken at the replica tail gate
xbias vctrl vbn vsense en vdd 0 replica_bias
lbreak vbn vsense 1k
cinj vsense inj 1
vinj inj 0 dc 0 ac 1

* the line's tails load vbn
xcore ref_p ref_n vctrl vbn vdd vdd 0
+ ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ph4p ph4n ph5p ph5n ph6p ph6n ph7p ph7n ph8p ph8n
+ ph9p ph9n ph10p ph10n ph11p ph11n ph12p ph12n ph13p ph13n ph14p ph14n ph15p ph15n ph16p ph16n ph17p ph17n
+ ph18p ph18n ph19p ph19n ph20p ph20n ph21p ph21n ph22p ph22n ph23p ph23n ph24p ph24n ph25p ph25n ph26p ph26n
+ ph27p ph27n ph28p ph28n ph29p ph29n ph30p ph30n ph31p ph31n ph32p ph32n dum0p dum0n dum1p dum1n dum2p dum2n
+ dum3p dum3n dum4p dum4n dum5p dum5n dum6p dum6n dum7p dum7n dum8p dum8n dum9p dum9n dum10p dum10n dum11p dum11n
+ dum12p dum12n dum13p dum13n
+ core

.control
set num_threads=1
save vbn vsense
* sweep vctrl over the lock points of ss_hot, tt and ff_cold
foreach level 0.30 0.50 0.70
  alterparam vctl = $level
  reset
  ac dec 20 1e5 1e11
  let loop = -v(vbn)/v(vsense)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac unity_hz when loop_db=0 fall=1
  meas ac unity_deg find loop_deg at=unity_hz
  meas ac dc_gain_db find loop_db at=1e5
  let margin = 180 + unity_deg
  echo "vctrl = $level"
  echo "loop_dc_gain_db = $&dc_gain_db"
  echo "phase_margin_deg = $&margin"
end
rusage all
.endc
.end
