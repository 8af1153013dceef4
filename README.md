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

RESULTS_TABLE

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

`.ci/run` is what CI runs: it installs the tools, builds the logic, runs `make test`, then `signoff run` on
every configuration in signoff/, prints signoff/pending, and fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.
Single benches run with `make vco`, `make bias` or `make divider` (`CORNER=ss_hot` picks another corner).
