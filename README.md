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

RESULTS_TABLE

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

xschem, ngspice 45, Icarus Verilog, the SKY130 kit under `$PDK_ROOT` and
`signoff` come with the design machine. Python 3 with numpy and pytest is
installed by `.ci/run` from `requirements.txt`.
