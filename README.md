# costap

costap is a fine-time interpolator macro for a multi-channel time-of-flight PET readout chip on IHP
SG13G2. It divides one 781.25 ps period of a 1280 MHz reference into 32 bins of 24.41 ps. A
delay-locked loop of symmetric-load differential cells holds eight stages across exactly one period,
an rppd network interpolates each stage by 4, 33 tap buffers with a 5-bit capacitive trim turn the
phases into CMOS edges, and 32 sense-amplifier latches that a hit clocks together record a circular
thermometer code. The whole macro is hand-written SPICE on the kit's sg13_lv transistors, rppd
resistors and MIM capacitors, from 1.08 V to 1.32 V and from -20 C to 85 C.

## Block diagram

```
ref_p/ref_n -> D-1 -> D0 -> D1 -> ... -> D8 -> D9 -> D10      line (D-1, D9, D10 dummies)
                |      |     |            |      |
               B-1    B0    B1    ...    B8     B9             tap drivers
                '------'-----'-- rppd interpolator --'-----'
                      ph0  ph1  ...  ph31  ph32   (+6 dummy outputs, each into a tap input stage)
                       |    |         |     |
             tap_buffer 0 .. 31 (trim_T)   tap_buffer 32 (trim_0, latch-input dummy)
                       |    |         |     |
  hit -> hit_tree -> capture_latch 0..31    |
                       |              |     |
                  code_0..31         pfd (buffer 0 against buffer 32)
                                      -> charge_pump -> vctrl -> replica_bias -> vbn
                                      ^ startup (preset V_pre, sequenced arming, lock-loss return)
```

Three choices set this design apart from a plain delay line:

- The interpolator is a constant-conductance rppd network. Output j of a group joins tap k through
  4-j unit resistors in parallel and tap k+1 through j units, so every phase sees the same source
  resistance of Ru/4 and the same load.
- The trim node of each tap buffer is driven through an rppd series resistor of about 1.3 kohm, so
  the delay added per femtofarad is set by a resistor that moves 11% over the res corners rather
  than by a MOS driver that moves 80% over process, supply and temperature.
- Start-up presets vctrl to V_pre, the lowest level the replica bias still follows, made by a
  replica cell rather than a rail. It arms the phase detector in sequence (feedback input first,
  reference input after the first feedback edge), so the first comparison can only lengthen the
  line and the loop cannot lock at 0 or 2 periods.

Each tap drives the interpolator through a tap driver (B-1 to B9), because the resistors between
neighbouring taps, wired straight onto the line, close a positive loop around every cell and latch
the line (see `doc/failures.md`).

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 and Tcl, and the project's sign-off tool
`signoff`, which judges every figure against the specification. `signoff` is a tool the project
needs and does not ship; only a run that ends in SIGNOFF PASS is signed off. A run that ends in
SIGNOFF OPEN has failed only on items listed in `signoff/pending`.

Two commands do all the set-up on a fresh machine (they install Tcl, ngspice and make from the
distribution where they are missing):

| Command | What it does |
|---|---|
| `make run` | The main job: the whole macro at tt from power-down through lock, a one-hit power window and a sweep of 32 hits one bin apart, printing the captured bin of every hit |
| `make test` | The tests of the project's own measurements, ending with `N passed, N failed` |

Other everyday actions:

| Command | What it does |
|---|---|
| `make sim BENCH=trim CORNER=ss_hot` | One bench at one corner |
| `make signoff` | The whole sign-off, every bench at every corner |
| `make netlists` | Regenerates the generated netlists and whole-macro decks |

## Ports

| Port | Direction | Supply | Function |
|---|---|---|---|
| ref_p, ref_n | in | vdd | 1280 MHz reference, complementary CMOS |
| hit | in | vddd | A rising edge captures the phase state; keep it low for at least 0.5 ns between hits |
| en | in | vdd | 1 runs, 0 powers down |
| trim_T_B | in | vdd | Trim code bit B (0 to 4) of tap T (0 to 31), static; 31 is the slowest |
| code_T | out | vddd | Captured state of phase T, held until the next hit |
| captured | out | vddd | Rises once the latches have resolved after a hit, falls with the hit |
| vdd, vddd, vss | supply | | Analog supply, capture supply (both 1.08 V to 1.32 V), ground |

The bin of a hit is the tap i with code_i = 1 and code_(i+1) = 0, taken circularly. That boundary is
set by the rising edges of the taps, which are the edges the loop and the trim act on.

## Results

Figures are from the schematic with estimated wire loads (no block is drawn yet), from one whole
`signoff run signoff/costap.toml` through `.ci/run` on a clean clone of this work; CPU times are from
the same run. Rows that are not met are listed, with what was
measured, in `signoff/pending`.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| span, line span less T, ps | 4 | 2.85 | 43.2 (not locked) | 7.0 | 7.7 |
| relock, cycles | 96 | 33 | not locked | not locked | not locked |
| startup, ns | 12.5 | replica off by 63 mV at 16 ns | 13.9 | off by 34 mV | off by 38 mV |
| bias_phase_margin, deg (vctrl 0.30/0.50/0.70 V) | 45 | 134 / 84 / 76 | 87 / 76 / 36 | 92 / 80 / 58 | none / 87 / 81 |
| capture_sigma, ps (30 samples) | 2.5 | 1.93 | | | |
| powerdown_current at 85 C, uA | 5 | 51.3 | 43.7 | 43.7 | 63.2 |
| supply_sensitivity (stretch), ps/mV | 0.2 | 0.00003 | | | |
| function_sweep, wrong hits of 32 | 0 | not measured, over 30 min | | | |
| active_power, mW | 13 | not measured, over 30 min | | | |
| function, wrong hits of 8 | 0 | not measured, over 30 min | not measured | not measured | not measured |
| trim rows | | not built | | | |

## Benches and CPU time

| Bench | Circuit and stimulus | CPU time at tt |
|---|---|---|
| line | core, bias, detector, pump, start-up, buffers 0 and 32 into latch inputs, input-stage loads on every other output; power-up with en low, enable, lock, 10 mV supply step | about 10 CPU-min |
| startup | the same circuit for 16 ns from enable | about 3 CPU-min |
| bias | replica-bias loop broken at the replica tail gate, with the line's tails as load | under 0.5 CPU-min |
| latch | one capture latch driven through a restoring inverter, capture point by bisection, rising and falling D | about 45 CPU-s a sample |
| top | whole macro from power-up, lock, 8 hits spread over the fractions of a bin | over 30 CPU-min, stopped by its limit |
| top_sweep | whole macro, lock, one-hit power window, 32 hits one bin apart | over 30 CPU-min, stopped by its limit |
| standby | whole macro with en low | about 3 CPU-min |

## Open work

The real-number model, its agreement run, the code-density trim search with its bench, reset test
and flow, the drawn core, the hit-sweep make target, the datasheet and the four planted faults are
not built yet. `signoff/pending` lists them with every unmet row.

The loop locks at tt. The whole-macro runs do not finish within their 30-minute limit yet, so the
captured bins are not judged. At the other corners the pump's static
offset, which is trimmed at tt, and the bias amplifier's lag during acquisition keep the loop from
settling within 4 ps; these are the next design steps.

## Project layout

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block; `cells/gen/` generates the interpolator, core and top level |
| `benches/` | ngspice decks; `benches/gen/` generates the loop and whole-macro decks |
| `scripts/` | The project's own measurements in Tcl (edges, span, relock, start-up, capture decoding, trim figures, latch bisection) |
| `tests/` | Tests of those measurements, run by `tclsh tests/run.tcl` |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review table and design failure notes |
