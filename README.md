# Varinga

Varinga is an 8-bit, 20 MS/s pipelined ADC on IHP SG13G2 for the receive channel of a wearable
ultrasound patch. It runs from one 1.2 V supply (1.08 to 1.32 V, 0 to 70 C), sleeps between
pulse-echo bursts with every amplifier parked, and converts from the second clock after it wakes.
Its amplifiers are self-biased ring amplifiers whose bias resistor is a CMOS transistor pair
(after the main-path ringamp of Lagos et al., "A Single-Channel, 600Msps, 12bit, Ringamp-Based
Pipelined ADC in 28nm CMOS", 2017 Symposium on VLSI Circuits, section "Architecture and
Main-Path Ringamp Structure"). The output stage settles in weak inversion, so each stage's gain
error is first order, and a test mode measures the weights of stages 1 and 2 for reconstruction.

```
 vinp/vinm -> bootstrap switches -> stage 1 -> stage 2 -> ... -> stage 6 -> 2-bit flash
                                       |          |                 |           |
                                    d1h,d1l    d2h,d2l           d6h,d6l     f2,f1,f0
                                       +----------+--------+--------+-----------+
                                                           v
 clk, en -> clockgen -> p1*, p2*            varinga_logic: align, reconstruct, dither,
                                            test mode -> dout[7:0], trim_w1, trim_w2
```

Each stage is a pseudo-differential 1.5-bit flip-around MDAC (Cs = Cf = 100 fF a side in
stage 1, 50 fF in stages 2 to 6) with one ringamp a side and a two-stage dead-zone ringamp for
the common mode. The full scale is +-0.6 V differential (1 LSB = 4.6875 mV), with VCM = vdd/2
and VREFP, VREFN = VCM +- 0.3 V from the bench.

## Results

Figures are from `signoff sim` or `signoff run` on the schematics (no layout yet), each with its
bench and corner. The full table of the last CI run is in build/signoff/varinga/ after
`make check`; signoff/pending lists every row that is not met yet.

RESULTS_TABLE

## Measured CPU time

Every bench prints `cpu_s`, the ngspice analysis time of one run. One SG13G2 MOS costs about
8 us of CPU a Newton iteration, so the whole converter (about 1,400 MOS) costs 45 to 60 s a
clock at typical on this machine's cores.

CPU_TABLE

## Using it

You need the tools of the machine image: ngspice 45 with OSDI, Icarus Verilog 13, the IHP
SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff` judges
every row of the specification from the benches; only a last line of SIGNOFF PASS is signed
off, and SIGNOFF OPEN means that what failed is on the pending list. The Debian packages
(tcl, tcllib, make) are installed by `.ci/run`.

| Command | What it does |
|---|---|
| `make` | builds the logic for ngspice's d_cosim into build/logic |
| `make test` | runs the Tcl measurement tests and the logic's own Icarus testbench |
| `make sim` | runs the whole converter on the sine bench at one corner (`CORNER=typical`) |
| `make check` | the test command: `make test`, then `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `signoff sim signoff/varinga.toml BENCH --corner typical` | one bench at one corner while designing |

A whole `make check` takes about an hour and a half on 8 cores, most of it in the
whole-converter benches, which run in parallel.

## Files

| Folder | Holds |
|---|---|
| cells/ | one SPICE subcircuit a block; the listed leaf cells are bootstrap_switch, strongarm, mdac1, mdac and clockgen |
| benches/ | ngspice decks, their Tcl post steps, the logic's d_cosim hook-up |
| logic/ | varinga_logic (SystemVerilog), its d_cosim wrapper and its Icarus testbench |
| scripts/ | the measurements (code fit, linearity fit, settling fit, phase margin) |
| tests/ | tcltest tests (tests/all.tcl), the project's own test inputs (tests/cases), fault patches (tests/faults) |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | datasheet, design review, design notes |
