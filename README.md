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
`doc/failures.rst`. The datasheet is `doc/datasheet.rst`.

## Results

The chain simulates the drawn pixel: every bench that holds a pixel takes the
netlist that `signoff` extracts from `build/layout/pixel.gds` (capacitance
only, with coupling), and every other block is a schematic with the kit's
junction areas. The array's shared lines carry the array's load in
`spice/top.spice`: the row and column lines with the rest of their row or
column through the line's resistance, driven by the row driver
`sky130_fd_sc_hd__inv_2`, the steering lines coupled to their neighbours in
channel order, and VDI and the dump line with the other pixels' DI gates,
photodiodes and dump drains. The table is the specification table that
`signoff run signoff/lattice.toml` wrote (`build/signoff/lattice/spec/table.md`)
in the `.ci/run` of commit 7053340, copied here unchanged. `signoff` writes
"on the schematic" for every row whose bench holds a schematic block, so a
row whose bench holds a pixel (the conv rows, `wake`, `hold`, `powerdown`,
`cap_pair`) comes from the extracted pixel with the other blocks as
schematics, and the model rows come from the model, whose block benches
simulate the extracted pixel. Every row has its figure and every row is met;
`doc/datasheet.rst` gives the same figures row by row with their sources.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Laplacian kernel, maximum error at typical | at most 1.5 | 0.55891 | %FS | tt | 0.55891 | 0.55891 | met on the schematic |
| vertical-edge kernel, maximum error at typical | at most 1.5 | 0.85786 | %FS | tt | 0.85786 | 0.85786 | met on the schematic |
| lower-left-corner kernel, maximum error at typical | at most 1.5 | 0.55936 | %FS | tt | 0.55936 | 0.55936 | met on the schematic |
| Laplacian kernel, maximum error | at most 3 | 1.1937 | %FS | ss_hot | 0.55891 | 1.1937 | met on the schematic |
| vertical-edge kernel, maximum error | at most 3 | 0.9939 | %FS | ss_hot | 0.79832 | 0.9939 | met on the schematic |
| lower-left-corner kernel, maximum error | at most 3 | 1.191 | %FS | ss_hot | 0.55936 | 1.191 | met on the schematic |
| input-referred readout offset after trim, magnitude | at most 1.5 | 0.76302 | mV | tt sample 10 | 0.033667 | 0.76302 | met on the schematic |
| input-referred readout offset before trim, magnitude (printed) | no limit | 1.9992 | mV | tt sample 1 | 0.15657 | 9.8854 | measured on the schematic (stretch) |
| enable to calibrated and settled, bias start-up included | at most 20 | 15.499 | us | ss_cold | 14.439 | 15.499 | met on the schematic |
| loaded OTA, differential loop in the amplifying phase | at least 55 | 95.925 | deg | ff_hot | 95.925 | 99.857 | met on the schematic |
| loaded OTA, common-mode feedback loop | at least 55 | 74.839 | deg | ff_hot | 74.839 | 78.55 | met on the schematic |
| beta multiplier, enable to reference current within 2% of its final value | at most 5 | 1.8111 | us | ss_cold | 1.2905 | 1.8111 | met on the schematic |
| beta multiplier with enable held high, end of a slow supply ramp to reference current within 2% | at most 5 | 0 | us | tt | 0 | 0 | met on the schematic |
| active supply current, integration and readout | at most 150 | 52.342 | uA | tt | 52.342 | 52.342 | met on the schematic |
| model, Laplacian on a 64x64 generated image, RMS error against a 16-bit reference | at most 3 | 0.55655 | %FS | ss_hot | 0.43838 | 0.55655 | met on the schematic |
| model, vertical edge on a 64x64 generated image, RMS error against a 16-bit reference | at most 3 | 0.56294 | %FS | ss_hot | 0.42409 | 0.56294 | met on the schematic |
| model, lower-left corner on a 64x64 generated image, RMS error against a 16-bit reference | at most 3 | 0.53759 | %FS | ss_hot | 0.42027 | 0.53759 | met on the schematic |
| model against transistors, Laplacian output, largest difference | at most 1 | 0.19978 | %FS | ss_hot | 0.15631 | 0.19978 | met on the schematic |
| self-checking bench of the trim controller around the model, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Icarus reset test, outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| trim controller after the stock flow, worst setup slack at the slow and fast Liberty corners with a 5% derate | at least 0 | 99.193 | ns | tt | 99.193 | 99.193 | met |
| trim controller after the stock flow, worst hold slack at the slow and fast Liberty corners with a 5% derate | at least 0 | 0.164 | ns | tt | 0.164 | 0.164 | met |
| trim controller after the stock flow, routing and antenna violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| power-down supply current at 70 C on the fast corner | at most 50 | 3.7637 | nA | ff_hot | 3.7637 | 3.7637 | met on the schematic (stretch) |
| pixel capacitor pair, sigma of the relative difference | at most 0.2 | 0.035279 | % | tt, sigma of 30 samples | 0.035279 | 0.035279 | met (stretch) |
| one pixel at full differential, drift over the 12.3 ms read of a 64x64 array | at most 1.5 | 0.86317 | %FS | ss_hot | 0.0088112 | 0.86317 | met on the schematic |
| Laplacian kernel, maximum error on fixed mismatch seeds at ss_hot | at most 3 | 1.1032 | %FS | ss_hot sample 3 | 0.3206 | 1.1032 | met on the schematic |
| dark read at the wake limit against one 50 us later, output difference, 0.1% of full scale | at most 0.5 | 0.064642 | mV | tt | 0.038051 | 0.064642 | met on the schematic |
| Laplacian kernel, maximum error on fixed mismatch seeds at typical | at most 1.5 | 0.78008 | %FS | tt sample 2 | 0.29235 | 0.78008 | met on the schematic |
| readout output, error left at the end of the amplifying phase, 0.1% of full scale | at most 0.5 | 0.0818 | mV | ss_hot | 0.0261 | 0.0818 | met on the schematic |
| readout output, change left by a previous read of the other sign at full scale, 0.1% of full scale | at most 0.5 | 0.001 | mV | ff_hot | 0 | 0.001 | met on the schematic |
| trim residual after the calibration search with its -0.5 LSB shift, over a fine sweep of offsets | at most 0.5 | 0.49768 | LSB | tt | 0.49592 | 0.49768 | met on the schematic |
| StrongARM decision for 1 mV of input | at most 100 | 1.331 | ns | ss_cold | 0.763 | 1.331 | met on the schematic |
| reference current when BIAS_OK rises, share of its final value | at least 90 | 100.87 | % | ss_cold | 100.87 | 104.83 | met on the schematic |
| VCMI back within 1 mV after the readout's kick | at most 100 | 65.317 | ns | ss_cold | 48.629 | 65.317 | met on the schematic |
| dump line over node D through the array's 0 to 41 uA step | at least 150 | 286.57 | mV | ff_hot | 286.57 | 332.98 | met on the schematic |
| trim code after a slow supply ramp with EN held high, difference from the code of a wake at the final supply | at most 1 | 0 | LSB | ss_cold sample 1 | 0 | 0 | met on the schematic |
| supply detector, VDD at the rise of BIAS_OK on a slow supply ramp with EN high | at least 1.35, at most 1.55 | 1.5078 | V | ss_cold sample 3 | 1.4418 | 1.5078 | met on the schematic |
| supply detector, VDD at the fall of BIAS_OK on a slow supply ramp with EN high | at least 1.35, at most 1.55 | 1.4069 | V | ff_hot sample 2 | 1.4069 | 1.4669 | met on the schematic |
| supply detector hysteresis: wide enough that a small dip does not restart the trim, narrow enough that both trip points fit between 1.35 and 1.55 V | at least 20, at most 100 | 34.487 | mV | ff_hot sample 1 | 34.487 | 41.275 | met on the schematic |

Convolution figures are errors against the ideal charge sum after the
one-point gain normalisation on the positive full-scale frame, in percent of
full scale at the output. Each conv bench wakes the chain (bias start-up, trim
search) and then runs ten frames of 21 us: the positive and negative
full-scale patterns, uniform 0, 5 and 10 nA, a diagonal line, a half-plane
edge and three seeded random images. Each frame follows a 20 us gap with node
D on the dump, in which the light changes. The conv benches also print each
frame's error (`err_<frame>_pct`), the absolute gain, node D's spread across
destinations (`d_spread_mv`), the steering edges at the tile
(`edge_rise_ns`, `edge_fall_ns`), the overlap of a change at half supply
(`overlap_ns`, negative for the break before make) and node D's dip at a
change (`d_dip_mv`). The offset before trim is read with the trim controller
reset to its mid-scale code 16, whose level is +0.5 LSB, so it reads about
0.75 mV with no offset at all.

Each conv run of the same `.ci/run` (extracted pixel), as its post script
printed it:

| Bench | Corner | Gain | Worst frame (%FS) | Rise at tile (ns) | Fall at tile (ns) | Node D dip (mV) | Active current (uA) |
|---|---|---|---|---|---|---|---|
| conv_lap | tt | 0.834 | 0.56 | 14 | 6 | 86 | 52.3 |
| conv_lap | ss_cold | 0.754 | 1.02 | 20 | 5 | 83 | 43.4 |
| conv_lap | ss_hot | 0.751 | 1.19 | 18 | 6 | 88 | 52.6 |
| conv_lap | ff_hot | 0.934 | 1.03 | 12 | 5 | 96 | 67.4 |
| conv_vedge | tt | 0.834 | 0.86 | 14 | 6 | 87 | 52.3 |
| conv_vedge | ss_cold | 0.754 | 0.83 | 20 | 5 | 83 | 43.4 |
| conv_vedge | ss_hot | 0.751 | 0.99 | 18 | 6 | 88 | 52.6 |
| conv_vedge | ff_hot | 0.934 | 0.80 | 12 | 5 | 96 | 67.4 |
| conv_corner | tt | 0.834 | 0.56 | 14 | 6 | 86 | 52.3 |
| conv_corner | ss_cold | 0.754 | 1.03 | 20 | 5 | 83 | 43.4 |
| conv_corner | ss_hot | 0.751 | 1.19 | 18 | 6 | 88 | 52.6 |
| conv_corner | ff_hot | 0.934 | 1.03 | 12 | 5 | 96 | 67.4 |

At tt the trim search's last comparison is close to a tie, so the chain can
end at code 15, as in this run, or at 16. The negative full-scale frame reads
the remaining offset twice, so the tt figures depend on the final code.

The wake time is EN to the latest of READY and the settling of VCMI, VCMO,
VDI, VDUMP, VBNCOL, the CMFB control node (each within 0.5 mV of its final
value) and the three bias currents (each within 0.1%). After READY the
readout idles in its sampling state, and a dark read at the wake limit, 20 us
after EN, agrees with one 50 us later (`wake_read_agreement`).

The `.ci/run` of commit 7053340 took 48.4 minutes in a fresh clone with an
empty HOME, and 293 CPU minutes (17,381 s of user and 181 s of system time,
`/usr/bin/time -v bash .ci/run`): `signoff run signoff/lattice.toml` spent
39.4 minutes on the rows and 7.9 minutes on the planted faults. Both are over
the specification's aim of 30 minutes and the budget of 200 CPU minutes,
which stay open in `signoff/pending`. The time of each bench's runs in that
run, 8 at once on 8 cores, is the time from a run's deck (or command) to its
log. Their sum, 19,328 s, is above the run's 17,562 CPU seconds, so a run
did not always have a core to itself, and these times overstate CPU time
by about a tenth on the whole.

| Bench | Runs | Time a run (s) | Time in all (s) |
|---|---|---|---|
| conv_lap | 10 | 414 to 566 | 4962 |
| wake | 44 | 58 to 119 | 3721 |
| model_agree | 4 | 661 to 709 | 2725 |
| conv_corner | 4 | 430 to 446 | 1752 |
| conv_vedge | 4 | 361 to 397 | 1500 |
| model_image | 4 | 296 to 325 | 1237 |
| fault trimdac_outputs_crossed | 4 | 210 to 236 | 893 |
| bias_ramp | 10 | 53 to 87 | 682 |
| readout_cmp | 4 | 121 to 138 | 520 |
| sar_flow | 1 | 280 | 280 |
| bias_supply | 40 | 4 to 6 | 224 |
| levels_dump | 4 | 50 to 53 | 204 |
| readout_settle | 4 | 38 to 42 | 159 |
| hold | 4 | 30 to 39 | 138 |
| readout_trim | 4 | 10 to 33 | 83 |
| powerdown | 1 | 54 | 54 |
| fault trimdac_shift_one_step | 4 | 8 to 19 | 51 |
| levels_vcmi | 4 | 11 to 14 | 49 |
| bias_start | 4 | 7 to 9 | 32 |
| cap_pair | 30 | 1 to 2 | 28 |
| ota_loop | 4 | 4 to 8 | 22 |
| sar_tb | 1 | 7 | 7 |
| fault sar_inverted_decision | 1 | 5 | 5 |
| all | 194 | | 19328 |

The conv runs took 361 to 566 s, over the plan's 6 CPU minutes, which also
stays open in `signoff/pending`. The same benches took 276 to 345 s in an
earlier run on the same kind of machine (`signoff run signoff/lattice.toml
--release` of commit e0e5c21), so the machine's speed moves these figures by
about as much as they miss by. The model benches run their block benches inside each run:
`model_agree` the chain's `conv_lap` deck, the pixel, readout, offset and lag
benches, and `model_image` the pixel, readout, wake, hold and noise benches
and three kernels through the model.
The planted fault of the model reruns `model_image` at every corner.

### Pixel layout

The pixel is drawn (`layout/pixel.tcl`, picture in `doc/pixel_layout.png`)
on a 40 um pitch. Each capacitor node is two 7.43 um `cap_mim_m3_1` units and
the wiring of one array node, which together make 320 fF at tt, so full scale
at the pixel is the specification's 0.25 V. Its own configuration,
`signoff/pixel.toml`, holds DRC in both decks, LVS and one row on the pixel
alone, `pixel_pair`: the pixel lit at 5 nA puts 40 fC on CP and on CN, once in
two blocks of eight slots and once alternating every slot, and the difference
of the two discharges at its followers, read by delta-reset sampling, is
referred to the full-scale charge put on CP alone in the same run. Every DPk
is tied to CP and every DNk to CN, which by translation gives each node the
wiring and drains of one whole array node. Figures from `signoff run
signoff/pixel.toml` in the same `.ci/run`, extracted layout:

| Check | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| `pixel_pair` balance, %FS (at most 0.1) | 0.069 | 0.060 | 0.059 | 0.080 |
| DRC (KLayout deck and Magic), LVS | pass | | | |
| planted fault `pixel_cn_drop_through_channel`, %FS | 0.44 to 0.52, caught at 4 of 4 corners | | | |

The limit of 0.1% of full scale is the pixel's share of the error budget's
line for steering and reset charge injection, 0.2% at typical counted twice
under the gain normalisation. The alternating frame makes sixteen changes of
destination, more than any of the three kernels, so a pixel that holds 0.1%
there holds it in every frame. A slip of the kind the design review names,
CN 2 fF heavier than CP, moves the row by about 0.32% at this charge (tt, a
copy of the bench with 2 fF added to CN, not kept).

The extraction adds 88.9 fF of wiring to each node (`make parasitics` at
commit de973ee, CP 88.92 fF, CN 88.96 fF), and the plates give 229.8 fF at
tt. The largest coupling between capacitor nodes of different pixels is
0.29 fF. With the first units of 8.79 um the node was 411.6 fF and the
chain's gain 0.650 (see the failure notes).

A pixel resets only while both its row and its column reset lines are high:
a NAND of the two, in the south west corner of the cell, drives the reset
PMOS of both capacitors, and its output RB couples 0.11 fF to CP and to CN
alike. A raster read therefore leaves the capacitors of the pixels that share
the read pixel's lines alone. The `hold` bench holds a full-scale pixel
through the raster read of the array, with its reset, select and column
select lines driven through the row driver and the array's line loads as the
read drives them, and takes its pair at the start of the last row and at its
own read, the last of the array. Figures from the same `.ci/run`, extracted
pixel:

| Corner | Lost by its own read, %FS (`hold_drift`, at most 1.5) | Lost by the start of the last row, %FS | Each read of its row, %FS |
|---|---|---|---|
| tt | -0.049 | 0.032 | -0.0013 |
| ss_cold | -0.009 | 0.032 | -0.0007 |
| ss_hot | 0.863 | 0.830 | 0.0003 |
| ff_hot | 0.826 | 0.843 | -0.0005 |

A negative loss is a gain. On the pixel with the former series reset pair
the same bench read 1.74% at tt and 12.4% at ss_hot (see the failure notes).

The benches `levels_dc`, `levels_vdi` and `readout_cal` are design benches
with no row. `.ci/run` does not run them; they run with
`signoff sim signoff/lattice.toml BENCH --corner CORNER`.

### Model

The real-number model is SystemVerilog (`model/pixel_array.sv`,
`model/readout.sv`, run in Icarus by `benches/model_frames.sv`). The pixel
array keeps the charge of every capacitor node. In each slot every node D
moves to its line's destination and its node gains the slot's light, with
the share of last frame's step of light that the lag bench measures, and a
dark charge. Every node that a node D reaches through an off switch gains a
small leakage. The first arrival of a node D in a frame, from the dump,
brings a charge of its own, and a later change of line a smaller one. A read
is the follower's curve of each node, less the hold drift by read position.
The readout multiplies by its gain, adds the offset after trim and the share
of the last read that it keeps, adds the noise estimate as a seeded Gaussian
and clips.

Each model bench is a `signoff` command bench (`lattice/model.py`) that runs
its block benches through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` at the same
corner, with the extracted pixel, and takes every parameter from them:

| Parameter | Block bench |
|---|---|
| follower curve, dark charge, first arrival, change of line, leakage | `benches/model/pixel.sp`: one pixel whose lines reach it through the array's wire and the chain's drivers, 14 frames at 0, 5 and 10 nA |
| lag of a step of light (W4) | `benches/model/lag.sp` |
| noise of the pair, followers, Cs and OTA | `benches/model/noise.sp` (`.noise`, an estimate) |
| readout gain and memory | `benches/readout_settle.sp` |
| offset after trim (V4) | `benches/wake.sp` for `model_image`, at the code of its own search; for `model_agree`, `benches/model/offset.sp`, the wake bench's readout with its trim lines held at the code that the chain's controller ended at |
| hold drift by read position | `benches/hold.sp`: the loss by the start of the last row, spread over the hold, and each later read of the row |

`model_image` runs a 64x64 generated image (`lattice/image.py`, seed 7:
a ramp, a dark band, a bright square with corners and a notch, vertical and
diagonal edges, texture) through the three kernels against its ideal
correlation rounded to 16 bits, a still scene read in raster order over
12.3 ms. `model_agree` runs the ten Laplacian frames through the chain and
through the model at the same corner, each normalised on its own positive
full-scale frame, and prints the largest difference. The only thing that the
model takes from the chain's run is the trim code that its controller ended
at, a logic state (printed as `trim_code`); the offset at that code comes from
the offset bench. The transients are silent, so the model's noise is left out
of `model_agree`.

Figures of the two model benches in the `.ci/run` of commit 0fd2331, by corner (model,
with its parameters from the block benches with the extracted pixel; the
chain's gain from its transistor run in `model_agree`):

<!-- model table -->
| Corner | Laplacian RMS (%FS) | Vertical edge RMS (%FS) | Corner RMS (%FS) | Model against chain (%FS) | Gain, model / chain | Chain's trim code, offset at it (mV) | Lag, falling (%FS) | Noise (mV rms) | Hold drift (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.44 | 0.42 | 0.42 | 0.19 | 0.844 / 0.834 | 15, -1.70 | 0.13 | 0.82 | 0.03 |
| ss_cold | 0.51 | 0.47 | 0.48 | 0.16 | 0.763 / 0.754 | 16, 1.47 | 0.13 | 0.78 | 0.03 |
| ss_hot | 0.56 | 0.56 | 0.54 | 0.20 | 0.760 / 0.751 | 16, 1.70 | 0.16 | 0.84 | 0.84 |
| ff_hot | 0.47 | 0.49 | 0.47 | 0.17 | 0.946 / 0.934 | 16, 1.80 | 0.13 | 0.88 | 0.86 |

The hold drift is the model's share over the whole 12.3 ms hold; each read
of the pixel's own row adds the share in the `hold` table above.


### Trim controller

`benches/sar_tb.sv` runs `trim_sar` around the model's readout in its
calibration state (`model/readout.sv`): the OTA open loop as a leaky
integrator that clips, the StrongARM with a decision delay and a stale state
from before power-down. Besides the sequences of a wake, a restart and a
reset, it sweeps the offset from -18 to +17 LSB in steps of 0.05 LSB against
the -0.5 LSB calibration shift, and puts exactly zero residual on the
comparator at the first, fourth and last trial. In the same `.ci/run` it made
44320 checks with no failure and no unknown output after reset.

`flow/sar_flow.sh` takes `rtl/trim_sar.sv` through the stock OpenROAD flow on
sky130hd at 1 MHz, repairing the slow (`ss_n40C_1v60`) and fast
(`ff_n40C_1v95`) Liberty corners with a 5% derate in the SDC, and times the
routed design one corner at a time. In the same `.ci/run`: worst setup slack
99.19 ns (slow corner, a 100 ns bound from `rst_n`), worst hold slack
0.164 ns (fast corner), no routing or antenna violation.

### Crossed corners

Each block's shortest bench was run outside CI (`make crossed`) at thirteen
corners that the locked ones leave out: `ss` at 1.98 V, `ff` at 1.62 V and
cold, the passives against the transistors, and the skewed `sf` and `fs`.
In the `make crossed` of commit af49a7f (extracted pixel, other blocks as
schematics, nominal runs) every figure met its row: `hold_drift` at most
0.90% of full scale (`fs`, 70 C, 1.62 V) and `pixel_pair` at most 0.079%.
The supply detector's trip points lie within 1.35 to 1.55 V on ten seeds at
every crossing, with 34 to 46 mV of hysteresis in place of the plan's about
50 mV, after R5 was shortened from 70 to 45 um for a falling trip point of
1.336 V at `sf`, 0 C and 1.62 V. `doc/crossed_corners.rst` has the tables,
the runs and what was not run (the conv benches, among others).

## Commands

Run the Laplacian chain at typical and print the centre pixel's output of each
frame against the ideal:

    make lap

Pass the tests (Python measurements, the schedule, the trim controller's
testbench in Icarus):

    make test

Take the trim controller through the stock OpenROAD flow on sky130hd, with
its work folders under `build/flow/orfs`, and print its worst slacks over the
slow and fast Liberty corners and its routing violations (also the `sar_flow`
bench):

    flow/sar_flow.sh

Redraw the datasheet's plots (`doc/datasheet.rst`) from the folder that a
whole `signoff run signoff/lattice.toml` left in `build/signoff/lattice`,
naming the run in each title:

    make datasheet RUN_LABEL="the .ci/run of commit ..."

Draw the pixel into `build/layout/pixel.gds`, print the wiring capacitance of
its extraction, and redraw the committed picture:

    make layout
    make parasitics
    make picture

Run each block's shortest bench at the thirteen crossed corners of
`corners/crossed.toml` and `corners/crossed_pixel.toml`, which CI does not
run, and write their table to `build/crossed/table.rst` (48 minutes on two
cores, beside a `.ci/run`, in the run that `doc/crossed_corners.rst`
records). The results and what was left out are in `doc/crossed_corners.rst`:

    make crossed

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
edited. `signoff/pixel.toml` signs off the drawn pixel alone (DRC, LVS and
`pixel_pair`). In the `.ci/run` of commit 7053340 both ended `SIGNOFF PASS`:
the chain with 37 of 37 rows and 3 of 3 planted faults, the pixel with DRC,
LVS, extraction, its 2 rows and its planted fault.

The release bars, `signoff run signoff/lattice.toml --release` and
`signoff run signoff/pixel.toml --release`, last ended `SIGNOFF PASS` on
commit 0d76c52, whose pixel still had the series reset pair. They were not
run on any later commit.

The tool judges its own checks only. The project's list `signoff/pending`
still holds figures of the plan and the specification's aims that are not
rows: the whole CI time against the aim of 30 minutes and the budget of 200
CPU minutes, and a conv run's CPU time against the plan's 6 minutes.
`doc/failures.rst` records five attempts at them.

## Tools

xschem, ngspice 45, Icarus Verilog, Magic, KLayout (with its Python module
under `$PYTHON_EXE`), the SKY130 kit under `$PDK_ROOT`, the stock OpenROAD
flow under `$FLOW_HOME` with Yosys and OpenROAD, and `signoff` come with the
design machine. Python 3 with numpy, pytest, matplotlib and Pillow is
installed by `.ci/run` from `requirements.txt`.
