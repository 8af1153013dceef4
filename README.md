# Gerspan

Gerspan is PLL clocking IP on IHP SG13G2. It makes the 3.84 GHz transmit clock of a serial-link PHY from a
150 MHz reference, with an optional 0.5% triangular down-spread at 32 kHz. The loop is a fractional-N
charge-pump PLL: a tri-state PFD, a current-steering pump with a 4-bit current DAC, a bleed and seven preset
taps, a passive third-order filter, an HBT LC oscillator with eight bands, and a pulse-swallow divider built
from a CML 8/9 prescaler and TSPC counters (N = 8P + S with P = 3 and S = 0 to 3). A MASH 1-1 modulator
dithers S around a mean N of 25.6.

```
 ref 150 MHz --> PFD --up/dn--> charge pump + cp_buffer --> loop filter --vtune--> LC VCO, 8 bands --> out_buffer --> clk_out
        ^         | late            ^ icp code, preset tap                              | tank
        |         v                 |                                                   v
        +--- div <---- counters P=3, S <---- mc / pout ----> prescaler 8/9 (HBT CML) <---+
                          ^ s[1:0] (N = 24 + s)
   logic at ref_clk: MASH 1-1 (built); registers, sequencer, band search, lock detect, spread (not built yet)
   bias: beta-multiplier core and bandgap-referenced V/R currents for every block
```

## Results

Every figure below comes from a simulation of the schematic (transistors with junction areas and
estimated wire loads, no layout yet) and names the bench that made it. The bench rows come from a
clean-clone run of `.ci/run` on the commit that added `make loop-full` (signoff run on six cores, beside
the all-transistor run). Its figures are the same as those of the earlier CI runs, but for the CPU
seconds, which were then inflated by twenty jobs on eight cores. The all-transistor rows come from one
`make loop-full` at tt on the same commit. tt is 1.2 V and 3.3 V at 27 C, ss_hot is ss at 1.14 V and
3.135 V, 125 C with wcs passives and HBTs, and ff_cold is ff at 1.26 V and 3.465 V, -40 C with bcs
passives and HBTs.

| Figure | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| Lowest band at 0.5 V (GHz) | at most 3.75 | 3.540 | 3.371 | 3.731 | vco bench |
| Highest band at 1.9 V (GHz) | at least 3.90 | 4.158 | 3.954 | 4.389 | vco bench |
| Smallest band overlap (MHz) | at least 0 | 28.2 | 15.7 | 45.2 | vco bench |
| Kvco at 1.2 V (MHz/V) | | 93.1 | 87.3 | 93.5 | vco bench |
| Vtune input capacitance (pF) | | 0.84 to 1.16 | 0.87 to 1.13 | 0.80 to 1.19 | vco bench |
| Divider errors at 4.4 GHz, s changing every cycle | 0 | 0 | 0 | 0 | divider bench |
| Divider errors in the 5 mismatch samples at tt | 0 | 13, 0, stopped, 1, stopped | | | divider bench |
| Icp R1 at the default code (V) | | 2.669 | 2.684 | 2.674 | bias bench |
| Bias start-up after pd falls (us) | at most 0.667 | 0.167 | 0.222 | 0.165 | bias bench |
| Pump current at code 6 (uA) | | 256 | 231 | 287 | cp bench |
| Pump UP and DN mismatch (%) | at most 5 | 0.51 | 0.77 | 0.64 | cp bench |
| Lock error over the last 64 cycles (ps) | at most 25 | 8.8 | 9.0 | 8.7 | loop bench, settling run |
| Settling time to 25 ps after the 0.5 ns step (us) | | 2.12 | 1.89 | 1.97 | loop bench, settling run |
| Settled PFD offset (ps) | | 329 | 340 | 322 | loop bench, settling run |
| Divider count errors, 12 periods on transistors | 0 | 0 | 0 | 0 | loop bench, transistor run |
| Wrong-sign cycles, 11 cycles on transistors | 0 | 0 | 1 | 0 | loop bench, transistor run |
| Power from both supplies in lock (mW) | at most 90 | 49.4 | 41.4 | 59.5 | loop bench, transistor run |
| Start frequency error in the preset (MHz) | | -7.1 (band 4, tap 1) | -6.2 (band 6, tap 4) | +1.3 (band 1, tap 2) | loop bench, transistor run |
| Transistor run: steps, CPU seconds | | 26,625, 431 | 20,434, 379 | 37,728, 663 | loop bench, transistor run |
| Lock error over the last 64 cycles, every block on transistors (ps) | at most 25 | 11.1 | | | make loop-full |
| Settling time to 25 ps after the 0.5 ns step, every block on transistors (us) | | 2.56 | | | make loop-full |
| Divider count errors, 452 periods on transistors | 0 | 0 | | | make loop-full |
| Wrong-sign cycles in the last 64, on transistors | 0 | 13 | | | make loop-full |
| Power from both supplies over the last 64 cycles (mW) | at most 90 | 49.1 | | | make loop-full |
| All-transistor run: steps, CPU hours | | 890,892, 4.33 | | | make loop-full |

Rows that are not met or not built yet are listed, with their reasons, in signoff/pending, which CI
prints. The one loop row missed is sign_corners at ss_hot (see below).

## The closed loop

With every block on transistors a time step costs 16 to 19 ms at one job a core (the transistor runs
above), and the deck takes about 285 steps a nanosecond at its 5 ps step, so a 3 us run costs about
four CPU hours at one corner. The loop bench in CI therefore uses the specification's two-run form at
every corner, and `make loop-full` runs the whole loop on transistors at tt by hand:

1. A power-up run without the counters ramps both supplies from zero, lets the bias block start as it
   does on the chip, and keeps a snapshot of every node once the bias outputs have stopped moving
   (700 ns, about 6 CPU minutes). Each later run starts from it. Band search trials at the centre tap
   pick the band as the logic will (the nearer bracketing band) and the tap nearest 3.84 GHz, and
   measure the oscillator's frequency and gain there.
2. The settling run keeps the PFD, the pump with its buffer, the filter and the bias on transistors and
   replaces the oscillator and the divider by a model fitted to those trials. It starts from the preset
   with a 0.5 ns phase step and runs 450 reference cycles (3 us). It gives lock_error_ps. It took
   143,980 steps and 2,071 CPU seconds at tt.
3. Ten reference cycles on transistors alone, with the MASH in d_cosim, start from the preset at the
   settled phase. They give count_errors, wrong_sign and power_mw.

Phase error is measured from its settled value, because the bleed holds the locked PFD away from zero.

`make loop-full` runs the same power-up, band search and align run, then the whole loop on transistors
from the preset with the same 0.5 ns step, for 450 reference cycles after the pump is released. It counts
every divider period against the modulator's s, and gives lock error, wrong-sign cycles, late cycles and
power over the last 64 cycles. At tt it took 890,892 steps and 15,572 CPU seconds (4.3 hours,
17.5 ms a step). Lock error over the last 64 cycles was 11.1 ps, every one of the 452 divider periods
counted right, late never rose, and power was 49.1 mW. The settled value still moved -86 ps a
microsecond over those 64 cycles (the R1 C1 tail), so 13 of them count as wrong-sign against the
window's mean; the two-run form's ten cycles do not see this (pending: loop_full_drift).
doc/plots/lock_transient_full_tt.png is its transient.

Two things are not right yet. The ten transistor cycles start from the preset tap, not from the settling
run's final filter state, so the oscillator begins 6 to 7 MHz off at tt and ss_hot and the pump is
still pulling it in: at ss_hot one cycle 25.8 ps below the settled value gets +1.4 fC and counts as
wrong, which misses sign_corners. The specification asks for these cycles to start in lock, and that is
the next change to the bench. The settling run's own charge count (settling_wrong_sign, no row: 19 at
tt, 35 at ss_hot, 0 at ff_cold) comes from the slow R1 C1 tail: at ss_hot the settled value still moves
26 ps a microsecond from 1 to 2.9 us, so the low cycle of the modulator's five-cycle pattern sits 20 to 47 ps
below the final value while the pump still charges up.

The plots in doc/plots are made by benches/plot_vco.py (from the vco bench's table at tt) and
benches/plot_lock.py (from the loop bench's phase_error.csv at tt); `make loop` remakes the second.


## Running it

The project needs these tools on the PATH: ngspice 45 with XSPICE d_cosim and its Icarus shim, Icarus
Verilog 13, Python 3 with the packages in requirements.txt, the IHP SG13G2 kit in `$PDK_ROOT`, and
`signoff`, the sign-off command, which judges every row of the specification. The last line `signoff`
prints is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item
stands in signoff/pending.

Two commands do everything on a fresh machine:

```
bash .ci/setup && make loop     # the closed loop at tt: prints its figures, writes doc/plots/lock_transient_tt.png
bash .ci/setup && make test     # the project's own tests
```

`make loop` took 36 minutes on six cores, beside `make loop-full` on a seventh. While any loop row is
open or not built yet (model_agreement now), `signoff sim` exits 1 and prints that row as not measured.
The target still draws the plot whenever the bench wrote its phase error, prints signoff's exit status,
and finishes. It stops with an error only when the bench left no phase error behind.

`make loop-full` runs the whole loop on transistors for 3 us at tt (see above). It runs by hand, outside
signoff, with the kit's corner libraries for the corner of the limits file (`CORNER=ss_hot` picks another)
and the leaf cells' schematics, in build/loop_full/, and writes doc/plots/lock_transient_full_tt.png.

`.ci/run` is what CI runs: it installs the tools, builds the logic, runs `make test`, then `signoff run` on
every configuration in signoff/ with one job a core, prints signoff/pending and its own wall time, and fails
on `SIGNOFF FAIL` or `SIGNOFF ERROR`. Single benches run with `make vco`, `make bias` or `make divider`
(`CORNER=ss_hot` picks another corner).
