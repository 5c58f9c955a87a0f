# Lattice

Lattice is an in-pixel analog 3x3 convolution front end on SKY130, built from
1.8 V devices only. Every pixel computes a signed 3x3 kernel of its own and its
eight neighbours' photocurrents by time-weighted integration: the
direct-injection drain of each pixel is steered, one 1 us slot at a time, onto
the positive or negative 320 fF capacitor of itself or of a neighbour, and the
number of slots is the weight (-8 to 8). One shared gain-2 switched-capacitor
readout reads the difference of each capacitor pair by delta-reset sampling,
and trims its own offset at every wake with a 5-bit current DAC, a StrongARM
comparator and a SAR controller. Between frames the whole front end powers
down.

```
            STEER_P/N[8:0], STEER_DUMP          RSTR/RSTC, SEL          COLSEL
                       |                             |                    |
  PD0..PD8 --> +----------------------+  COLP/N  +----------+  BUSP/N  +-------+
               | 3x3 pixel tile       |--------->| colsrc   |--------->| scamp |--> VOUTP
               | DI, 19 steering NMOS |          | 2 x 2 uA |          |  +    |--> VOUTN
               | 2 x 320 fF, followers|          +----------+          |  ota  |
               +----------------------+                                +-------+
                  ^ VDI      ^ VDUMP                                TRIM | ^  |
                  |          |                                           |  |  v
               +--------------+    IB    +------+   BIAS_OK   +----------+ +-----------+
          EN ->| levels       |<---------| bias |------------>| trim_sar |<| strongarm |
               | VDI VCMI VCMO|          | beta |             | (RTL)    | +-----------+
               | VDUMP        |          | mult.|             +----------+   trimdac
               +--------------+          +------+
```

The blocks, their ports and the steering index table are in
`doc/blocks.rst`. The design review and its coverage are in
`doc/design_review.rst`, and every design failure met so far is in
`doc/failures.rst`.

## Results

All figures below are from the schematics (no block is drawn yet), with the
kit's junction areas and the estimated wire loads of `spice/`. The table is
the specification table that `signoff run signoff/lattice.toml` wrote
(`build/signoff/lattice/spec/table.md`) in the `.ci/run` of commit 21e536f,
copied here unchanged. Rows without a figure are parts not built yet, and
every row not met stands in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Laplacian kernel, maximum error at typical | at most 1.5 | 0.89522 | %FS | tt | 0.89522 | 0.89522 | met on the schematic |
| vertical-edge kernel, maximum error at typical | at most 1.5 | 0.89889 | %FS | tt | 0.89889 | 0.89889 | met on the schematic |
| lower-left-corner kernel, maximum error at typical | at most 1.5 | 0.85841 | %FS | tt | 0.85841 | 0.85841 | met on the schematic |
| Laplacian kernel, maximum error | at most 3 | 1.0604 | %FS | ss_hot | 0.86563 | 1.0604 | met on the schematic |
| vertical-edge kernel, maximum error | at most 3 | 1.1545 | %FS | ss_hot | 0.89889 | 1.1545 | met on the schematic |
| lower-left-corner kernel, maximum error | at most 3 | 1.1379 | %FS | ss_hot | 0.85841 | 1.1379 | met on the schematic |
| input-referred readout offset after trim, magnitude | at most 1.5 | 1.1827 | mV | ff_hot sample 7 | 0.007858 | 1.1827 | met on the schematic |
| input-referred readout offset before trim, magnitude (printed) | no limit | 1.1479 | mV | tt sample 1 | 0.76967 | 14.12 | measured on the schematic (stretch) |
| enable to calibrated and settled, bias start-up included | at most 20 | 14.059 | us | tt | 13.059 | 14.059 | met on the schematic |
| loaded OTA, differential loop in the amplifying phase | at least 55 | 95.919 | deg | ff_hot | 95.919 | 99.856 | met on the schematic |
| loaded OTA, common-mode feedback loop | at least 55 | 74.796 | deg | ff_hot | 74.796 | 78.514 | met on the schematic |
| beta multiplier, enable to reference current within 2% of its final value | at most 5 | 1.2621 | us | ss_cold | 0.8812 | 1.2621 | met on the schematic |
| beta multiplier with enable held high, end of a slow supply ramp to reference current within 2% | at most 5 | 0 | us | tt | 0 | 0 | met on the schematic |
| active supply current, integration and readout | at most 150 | 48.017 | uA | tt | 48.017 | 48.017 | met on the schematic |
| model, Laplacian on a 64x64 generated image, RMS error against a 16-bit reference | at most 3 |  | %FS |  |  |  | not measured |
| model, vertical edge on a 64x64 generated image, RMS error against a 16-bit reference | at most 3 |  | %FS |  |  |  | not measured |
| model, lower-left corner on a 64x64 generated image, RMS error against a 16-bit reference | at most 3 |  | %FS |  |  |  | not measured |
| model against transistors, Laplacian output, largest difference | at most 1 |  | %FS |  |  |  | not measured |
| self-checking bench of the trim controller around the model, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Icarus reset test, outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| trim controller after the stock flow, worst setup slack at the slow and fast Liberty corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| trim controller after the stock flow, worst hold slack at the slow and fast Liberty corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| trim controller after the stock flow, routing and antenna violations | at most 0 |  |  |  |  |  | not measured |
| power-down supply current at 70 C on the fast corner | at most 50 | 140.44 | nA | ff_hot | 140.44 | 140.44 | missed on the schematic (stretch) |
| pixel capacitor pair, sigma of the relative difference | at most 0.2 | 0.06 | % | tt, sigma of 30 samples | 0.06 | 0.06 | met on the schematic (stretch) |
| one pixel at full differential, drift over the 12.3 ms read of a 64x64 array | at most 1.5 | 1.2533 | %FS | ff_hot | 0.00062838 | 1.2533 | met on the schematic |
| Laplacian kernel, maximum error on fixed mismatch seeds at typical | at most 1.5 | 1.1053 | %FS | tt sample 3 | 0.16571 | 1.1053 | met on the schematic |
| readout output, error left at the end of the amplifying phase, 0.1% of full scale | at most 0.5 | 0.0811 | mV | ss_hot | 0.0259 | 0.0811 | met on the schematic |
| trim residual after the calibration search with its -0.5 LSB shift, over a fine sweep of offsets | at most 0.5 | 0.49768 | LSB | tt | 0.49592 | 0.49768 | met on the schematic |
| StrongARM decision for 1 mV of input | at most 100 | 1.2 | ns | ss_cold | 0.724 | 1.2 | met on the schematic |
| reference current when BIAS_OK rises, share of its final value | at least 90 | 100.76 | % | ss_cold | 100.76 | 103.75 | met on the schematic |

Convolution figures are errors against the ideal charge sum after the
one-point gain normalisation on the positive full-scale frame, in percent of
full scale at the output. Each conv bench wakes the chain (bias start-up, trim
search) and then runs ten frames of 21 us: the positive and negative
full-scale patterns, uniform 0, 5 and 10 nA, a diagonal line, a half-plane
edge and three seeded random images. Each frame follows a 20 us gap with node
D on the dump, in which the light changes. The conv benches also print each
frame's error (`err_<frame>_pct`), the absolute gain and node D's spread
across destinations (`d_spread_mv`). The offset before trim is read with the
trim controller reset to its mid-scale code 16, whose level is +0.5 LSB, so it
reads about 0.75 mV with no offset at all.

CPU time of one run of each bench at typical, on one core of the design
machine. The conv figures are ngspice's own analysis time in the `.ci/run` of
commit 21e536f, where the conv runs at the other corners took 167 to 201 s.
The others are the user time of one `signoff sim ... --corner tt --samples 0`
of commit 45ed00b, which differs in the width of the row-select switches in
the pixel and the column load (for `cap_pair`, of its 30 seeds), model
loading included.

| Bench | CPU (s) | Bench | CPU (s) |
|---|---|---|---|
| conv_lap | 201 | wake | 33 |
| conv_vedge | 179 | powerdown | 18 |
| conv_corner | 201 | hold | 12 |
| conv_lap, one mismatch seed | 192 to 202 | ota_loop | 6 |
| readout_settle | 35 | bias_start | 5 |
| readout_trim | 16 | bias_ramp | 4 |
| readout_cmp | 82 | cap_pair, 30 seeds | 16 |
| sar_tb | 2 | | |

`signoff run` took 12 minutes for the specification rows on 8 cores in that
run, with 15 conv runs and 40 wake runs, and 26 minutes in the `.ci/run` of
commit a80ba12 on the same machine, which gave the same table.

### Pixel layout

The pixel is drawn (`layout/pixel.tcl`, picture in `doc/pixel_layout.png`)
and every bench of the chain simulates its extracted netlist. Each capacitor
node is two 7.43 um `cap_mim_m3_1` units and the wiring of one array node,
which together make 320 fF at tt, so full scale at the pixel is the
specification's 0.25 V. Its own configuration, `signoff/pixel.toml`, holds
DRC in both decks, LVS and one row on the pixel alone, `pixel_pair`: the pixel
lit at 5 nA puts 40 fC on CP and on CN, once in two blocks of eight slots and
once alternating every slot, and the difference of the two discharges at its
followers, read by delta-reset sampling, is referred to the full-scale charge
put on CP alone in the same run. Figures from `signoff run signoff/pixel.toml
-j 2` at commit bd2eecb, extracted layout:

| Check | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| `pixel_pair` balance, %FS (at most 0.1) | 0.052 | 0.055 | 0.050 | 0.067 |
| DRC (KLayout deck and Magic), LVS | pass | | | |
| planted fault `pixel_cn_drop_through_channel` | caught, 0.41 at ss_cold | | | |

The limit of 0.1% of full scale is the pixel's share of the error budget's
line for steering and reset charge injection, 0.2% at typical counted twice
under the gain normalisation. The alternating frame makes sixteen changes of
destination, more than any of the three kernels, so a pixel that holds 0.1%
there holds it in every frame. A slip of the kind the design review names,
CN 2 fF heavier than CP, moves the row by about 0.32% at this charge (tt, a
copy of the bench with 2 fF added to CN, not kept).

The capacitor node and the hold on the extracted pixel, commit bd2eecb, from
`signoff sim signoff/lattice.toml BENCH --corner CORNER --samples 0` (the
mismatch line with `--samples 30`):

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| `cap_pair` node capacitance `cp_ff`, fF | 320.4 | 353.5 | 353.5 | 289.2 |
| `cap_pair` mismatch sigma over 30 seeds, % (stretch, at most 0.2) | 0.049 | | | |
| `hold` drift over 12.3 ms, %FS (at most 1.5) | | | 1.14 | 1.29 |

The extraction adds 88.8 fF of wiring to each node (`make parasitics`, CP
88.81 fF, CN 88.84 fF), and the plates give 229.8 fF at tt. With the first
units of 8.79 um the node was 411.6 fF and the chain's gain 0.650 (see the
failure notes).

`conv_lap` at tt read 0.56% of full scale with a gain of 0.834 and 52.3 uA of
active current on the extracted pixel (`signoff sim signoff/lattice.toml
conv_lap --corner tt --samples 0`, 415 s of ngspice analysis time on the
shared machine). That run took the `levels` cell from commit 224112e, which
wakes VDI from VSS, because with the `levels` cell of this commit
`conv_lap` stops at 1.18 us in the wake with a time step too small on the
array's photodiode node (`signoff/pending`). The mismatch seeds were not rerun with
the new units. With the 8.79 um units they read 0.11 to 0.74% on three seeds
(`--samples 3`, commit 1ce2eab), against 1.5%.

The extracted pixel makes each conv run about 1.5 times slower: its wiring
adds 832 capacitors a pixel, which cost matrix load and factor time. The same
deck cut to its first 100 us and run by hand side by side (not kept) took 69 s
of ngspice analysis time with the extracted pixel and 45 s with the schematic
one; whole runs on the shared machine took 275 to 376 s and 189 s.

The benches `levels_dc`, `levels_vdi` and `readout_cal` are design benches
with no row. `.ci/run` does not run them; they run with
`signoff sim signoff/lattice.toml BENCH --corner CORNER`.

## Commands

Run the Laplacian chain at typical and print the centre pixel's output of each
frame against the ideal:

    make lap

Pass the tests (Python measurements, the schedule, the trim controller's
testbench in Icarus):

    make test

## Sign-off

The project needs `signoff`, the sign-off command installed on the design
machines (`signoff help`). `.ci/run` builds everything from source, runs
`make test`, prints `signoff/pending` and then runs `signoff run` whole on each
configuration in `signoff/`. Only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`,
which lists every row not yet met and every part not yet built, each with its
reason.

The configuration `signoff/lattice.toml` includes the specification's locked
limits, `signoff/lattice.limits.toml`, which is an exact copy and is never
edited.

## Tools

xschem, ngspice 45, Icarus Verilog, Magic, KLayout (with its Python module
under `$PYTHON_EXE`), the SKY130 kit under `$PDK_ROOT` and `signoff` come
with the design machine. Python 3 with numpy and pytest is
installed by `.ci/run` from `requirements.txt`.
