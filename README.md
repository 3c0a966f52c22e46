# umbrellapad

An open SKY130 (sky130A) I/O slice library whose output drivers shape their
edges to cut supply-current peaks: a tapered buffer that makes its inactive
edge deliberately slow (INVx / INVDx / INVUx sizing, after
"Asymmetric clock driver for improved power and noise performances", Table I).
Every slice is generated from sources by Python: a rule table, one template, a
sizing file and a hand-written CDL per slice; an OR-Tools CP-SAT model (z3 for
small cases) places the fingers, a track router connects them, gdstk writes the
GDS that Magic turns into the `.mag` layout, and Magic, netgen, KLayout and
ngspice check it.

## Set-up on a fresh machine

    make            # builds the library (every slice: GDS + Magic .mag under build/)
    make test       # the sign-off: build, every check, characterization, proof, unit tests, summary

Both create `.venv` (Python 3.11) from `requirements.txt` on first use;
`make test` and `make extraction` also create `.venv-pex` (Python 3.12, from
`requirements-pex.txt`: klayout-pex, the independent parasitic extractor the
project checks its R+C extraction against, and FastCap2, a field solver;
klayout-pex installs on Python 3.12 only, so it has its own venv; the
Makefile finds `~/.pyenv/versions/3.12*/bin/python3.12` or `python3.12`, or
takes `PY312=...`).
The EDA tools (Magic 8.3, netgen 1.5, KLayout 0.30, ngspice 45) and the kit
(`$PDK_ROOT/sky130A`, default `/opt/pdk`) are used where they lie.
`PDK` (default `sky130A`) names the kit: it must be a folder under `PDK_ROOT`
for which the library has a rule table (`rules/<PDK>.toml`; there is one,
`rules/sky130A.toml`). Any other name is refused before anything runs, in one
line naming the variable and its value (`error: PDK=nokit: no kit of that name
under PDK_ROOT=/opt/pdk (umbrellapad is built for sky130A)`), with no traceback
and nothing written (`umbrellapad.kit_error`, checked when any module of the
package is run; tests/test_inputs.py `WrongKit`, and the shared case
`c-nokit`).
`.ci/run` does the same from a clean clone. Every package named in the request
(ortools, z3-solver, gdstk, klayout, numpy, matplotlib) is served by PyPI;
nothing was substituted.

Other targets: `make check` (checks only), `make cell CELL=umb_drv_sym_x1`
(build and check one slice), `make hv` (the 3.3 V slices characterized at every 3.3 V corner,
after a check), `make clean`.

## Layout of the sources

| path | what |
|---|---|
| `rules/sky130A.toml` | the rule table: every number the generator uses, keyed by the kit's rule name, and the wire capacitance per layer (`[parasitics]`) the placer weighs; cross-checked against the kit's Magic tech file and KLayout deck (`umbrellapad/kitcheck.py`, also run before every build) |
| `templates/slice.toml` | the slice template: width, height, met3 straps, pin layer, guard bands, n-well edges, rows |
| `templates/slice_hv.toml` | the 3.3 V slice template: the same, as three stacked device regions (core / rx / io) with their flavours and straps |
| `cells/<slice>/sizing.toml` | the driver sizing in the technique's vocabulary; receivers add `[hysteresis]` or `[pull]`; clamps give explicit device sizes (`[rcclamp]`, `[padclamp]`, `[sres]`) |
| `cells/<slice>/<slice>.cdl` | the hand-written reference schematic (LVS) |
| `umbrellapad/config.py` | loading and validating rules, template, sizing; K and the W/L derivation |
| `umbrellapad/place.py` | CP-SAT / z3 placement model (wiring seen by the delay, finger counts, row alignment, positions) |
| `umbrellapad/hvlayout.py`, `hvbench.py` | region templates: per-region placement, drawing and routing, met2 links between regions; the 3.3 V bench report and figures group hv from the characterization (`umbrellapad/char/benches/hv.py`, `char/liberty_hv.py`) |
| `umbrellapad/layout.py` | geometry: device rows, gate bars, contact columns, guard bands, implants, straps |
| `umbrellapad/route.py` | track router: channel tracks (left-edge), met2 pin columns, supply via stacks |
| `umbrellapad/gds.py`, `slices.py` | GDS writer; generator front end (GDS -> Magic `.mag`, atomic output) |
| `umbrellapad/flow.py`, `tools.py`, `sim.py`, `char.py` | build/check driver, tool runners, ngspice engine, characterization |
| `umbrellapad/liberty.py`, `verilog.py`, `lef.py`, `datasheet.py` | the views |
| `umbrellapad/kitlimits.py` | the kit's stated device and pin voltage limits, for the datasheets' ratings |
| `umbrellapad/fingers.py`, `parasitics.py` | the hand CDL per finger with the layout's junction convention; post-layout vs schematic (reports/parasitics.md) |
| `umbrellapad/proof.py`, `mismatch.py`, `kitref.py`, `tristate.py` | proof, mismatch, kit comparison, tri-state bench and enable arcs |
| `umbrellapad/ssn.py` | simultaneous switching: banks of 8 / 16 output slices through a package (`make ssn`, reports/ssn.md) |
| `umbrellapad/hvproof.py`, `hvmismatch.py`, `hvssn.py`, `hvkitref.py` | the 3.3 V release's proof, mismatch, SSN and gpiov2 comparison (`make hv-reports`) |
| `umbrellapad/receiver.py`, `clamp.py` | receiver bench (thresholds, hysteresis, pulls); clamp benches (rail clamp, pad clamps, series resistor) |
| `umbrellapad/damage.py`, `xor.py`, `ring.py` | damaged copies, kit-copy search (every kit cell with a transistor but the single-device primitives, at any placement and orientation, coverage >= 95 %), the pad ring |
| `umbrellapad/extraction.py`, `kpex_sidewall.py`, `fieldsolve.py` | the R+C extraction against KLayout-PEX, the simple structures, the FastCap2 reference (the last two run in `.venv-pex`) |
| `templates/pad.toml`, `cells/<pad cell>/io.toml` | the pad template; what each pad cell is made of |
| `templates/pad_hv.toml` | the 3.3 V pad template and the composition rule of the 3.3 V pad cells (one per 3.3 V slice) |
| `ring/top.v`, `ring/top_hv.v`, `ring/ring.tcl` | the demonstration ring (1.8 V) and the mixed ring (3.3 V I/O, 1.8 V core) |
| `umbrellapad/pads.py`, `iocells.py`, `ioviews.py`, `iocheck.py`, `iodamage.py` | pad cells: geometry, generation, views (and the library views), checks, damaged copies |
| `umbrellapad/ringcheck.py`, `ringnets.py`, `ringsta.py`, `lib/umbrellapad.tcl` | the ring check, the supply nets of a merged ring (one node each, by shapes), STA of the ring, the ring recipe for OpenROAD |
| `lib/` | Liberty per corner (committed, regenerated and compared by the tests) |
| `reports/` | short reports generated by the make targets |
| `tests/` | unit tests; `tests/cases/` holds the bad inputs the project wrote |

Build output (GDS, `.mag`, extraction, netlists, reports) stays in `build/`.

## K for SKY130

The technique sizes from K, "the recommended minimum geometry". For sky130A the
minimum core devices are `sky130_fd_pr__nfet_01v8` and `__pfet_01v8` with
W = 0.42 um (difftap.2) and L = 0.15 um (poly.1a), so

    K = 0.42 / 0.15 = 2.8      (the 0.13 um paper used 0.5/0.12 = 4.17)

and stage i of a driver of drive x is, for tapering factor 3:

| stage | (W/L)p | (W/L)n |
|---|---|---|
| INV  | 2K x 3^i | K x 3^i |
| INVD | K x 3^i  | K x 3^i |
| INVU | 2K x 3^i | K x 3^i / 2 |

A ratio at or above K is realised at L = 0.15 um with W = ratio x 0.15 um.
A ratio below K (only Kx/2 at x = 1, i.e. 1.4) is realised with the minimum
W = 0.42 um and a longer L = 0.30 um, never a sub-minimum W; a long L is used
nowhere else, since it loads the stage before several times more (wider
fingers do the rest). `tests/test_sizing.py` checks the rule and checks the
extracted devices' W and L against the sizing file.

## K for the 3.3 V slices (g5v0d10v5, thick oxide)

The 3.3 V slices use the kit's 5 V thick-oxide devices
`sky130_fd_pr__nfet_g5v0d10v5` and `__pfet_g5v0d10v5`. Their minimum
geometry, from the kit's own files:

| | value | where it comes from |
|---|---|---|
| Wmin | 0.42 um | difftap.2 (Magic tech: "Transistor width", the rule covers `mvnfet`/`mvpfet`); the smallest W bin of `nfet_g5v0d10v5__tt.pm3.spice` and `pfet_g5v0d10v5__tt.pm3.spice` (88 bins each, W 0.42-100 um). difftap.14 (MV diffusion width, 0.29 um) is looser and has no model. |
| Lmin | 0.50 um | poly.13 (Magic tech: "MV NMOS/PMOS minimum length"); the smallest L bin of the same models (L 0.5-100 um) |

so

    K_hv = 0.42 / 0.50 = 0.84      (core: 2.8)

and the vocabulary is the same table as above with K_hv: INVx has
(W/L)p = 2 K_hv x, (W/L)n = K_hv x; INVDx K_hv x / K_hv x; INVUx
2 K_hv x / K_hv x / 2. The same rule below K: a ratio at or above K_hv is drawn
at L = 0.50 um with W = ratio x 0.50 um; a ratio below K_hv (INVU's nfet at
x = 1: 0.42) keeps the minimum W = 0.42 um and takes the longer L
(0.42 / 0.42 = 1.00 um); a long L is never paired with a W above the minimum.
Since Wmin is the same as the core devices', the W of every stage equals the
1.8 V slice's at the same x (INV27: nfet 11.34 um, pfet 22.68 um) and only L
grows (0.15 -> 0.50 um). A sizing file selects the flavour with
`flavour = "g5v0d10v5"` (`tests/cases/hv_vocabulary.toml`,
`tests/test_sizing.py`).

The flavour's numbers are a section of the rule table
(`[flavours.g5v0d10v5]` in `rules/sky130A.toml`): the devices and their
minimum W/L, the marking layer (`hvi`, 75/20), the kit's MV rules by their kit
names, and the roles (where the generator uses a core rule, the MV rule that
replaces it: difftap.3 -> difftap.15a, difftap.8 -> difftap.17,
difftap.10 -> difftap.19, difftap.11 -> difftap.20):

| rule | um | what | confirmed by |
|---|---|---|---|
| difftap.14 | 0.29 | MV diffusion width | Magic tech |
| difftap.15a | 0.30 | MV diffusion spacing | Magic tech |
| difftap.15b | 0.37 | MV n-diffusion to MV p-tap | Magic tech |
| difftap.16 | 0.70 | MV butting tap length | Magic tech |
| difftap.17 | 0.33 | n-well enclosure of MV p-diffusion | Magic tech |
| difftap.19 | 0.33 | n-well enclosure of MV n-tap | Magic tech |
| difftap.20 | 0.43 | HV n-well to p-tap | Magic tech states the sum difftap.20 + difftap.17 = 0.76 |
| difftap.23+difftap.22 | 0.36 | LV to MV diffusion | Magic tech |
| poly.13 | 0.50 | MV gate length | Magic tech |
| nwell.8 | 2.0 | HV n-well to LV n-well | Magic tech |
| hvi.1 / hvi.2a | 0.6 / 0.7 | hvi width / spacing | KLayout deck |
| hvi.5 | 0.7 | hvi to hvi or LV n-well | Magic tech |
| hvi.5+nsd/psd.5 | 0.825 | MV diffusion to LV n-well | Magic tech |
| hvntm.1 / hvntm.2 | 0.7 / 0.7 | hvntm width / spacing | KLayout deck and Magic tech |
| LU.2 / LU.3 | 15 / 15 | latch-up: diffusion to its tap at most | Magic tech |

`tests/test_rules.py` confirms every entry of the section against the kit
(`umbrellapad/kitcheck.py`: Magic rule labels such as `diff/tap.17` are read as
`difftap.17`; a rule the kit states only inside a sum is confirmed when the
table's parts add up to it), the device limits against the model bins, and
catches a typo in the section (`tests/cases/rules_hv_contradict.toml`).

## The first slice family: symmetric tapered driver

`umb_drv_sym_x1`, `_x2`, `_x4`: four INV stages, tapering factor 3, drive
x = 1, 2, 4 (output stage INV27, INV54, INV108: nfet 11.34 / 22.68 / 45.36 um,
pfet 22.68 / 45.36 / 90.72 um). Three drives an octave apart cover light to
heavy pad loads in the fixed slice; x = 8 (pfet 181 um) would not fit the
20 um slice without doubling its height, and x = 3 sits too close to 2 and 4
to earn a slice. The asymmetric versions use the same three drives.
Pins: `A` (core side, met2 at y = 0), `PAD` (pad side, met2 at the top edge),
`VDD`, `VSS` (met3 straps). Function: PAD = A.

## The template

Slice 20 um x 15 um (the kit's gpiov2 pad is 80 x 197.965 um; the drivers need
only a 12.7 um-tall device stack, so the slice is a quarter the width and
under a tenth the height). Core side at y = 0. met3 straps run the full width:
VSS at y = 0.2-2.2 um, VDD at y = 12.5-14.5 um, so neighbours join by abutment.
Signal pins are met2. A p+ guard band (VSS, 0.8 um) runs under the nfet row
with side bars up to the n-well edge; an n+ guard band (VDD, 0.8 um) runs along
the top of the n-well with side bars down to its lower edge. The n-well spans
the full width from 0.34 um above the nfet row (difftap.9) to y = 14.2 um.
Taps are inset 0.18 um from the side edges so a lone slice is clean and
abutted ones keep tap spacing. Nothing in the layout depends on a row site
(the LEF names an I/O site of `CLASS PAD` 1 um wide, which every slice width fills).

## Placement and routing

Each stage is an nfet and a pfet with the same finger count, so every gate is
one straight poly line from the nfet row through the channel to the pfet row,
joined by a poly gate bar in the channel with its contact over the first
(source) column. CP-SAT picks per stage the finger count and equal finger
widths (n x w equals the sized W exactly), the row alignment and the stage
positions, lexicographically (each tier solved and fixed before the next):

1. what the delay sees: for every node of the signal path (the input pin and
   each stage output) the estimated wire capacitance -- drain columns, gate
   lines and bar beyond the diffusion, the channel span to the last gate the
   node reaches -- divided by the gate area it drives, with the kit's wire
   capacitance per layer (`[parasitics]` of the rule table, cross-checked
   against the Magic extraction numbers by `kitcheck`);
2. even finger counts (sources at both island ends);
3. the output stage centred in the slice: the pad tap is at its centre so the
   fingers are common-centroid about it (receivers, whose output leaves on the
   core side, have no centre);
4. least row length, 5. channel alignment, 6. packed left (a unique optimum:
   CP-SAT and z3 agree, `tests/test_layout.py`).

Row alignment: every inverter, and the tri-state's stacked output stage, sits
against the channel (nfet top-aligned to the nfet row's top, pfet bottom-aligned
to the pfet row's bottom), so a 0.42 um stage is a compact inverter whose drain
columns and gate lines are as short as its fingers, not stretched across the
rows of the output stage; only the one-row clamp devices keep the rails. Stages
joined by a node abut at difftap.3, the chain packed against the centred output
stage. Every finger of a device has the same finger width, the same contact
count per column and the same contact-to-gate spacing (checked on Magic's GDS
by `tests/test_layout.py`).
Sources run on li1 + met1 columns straight into the guard bands and supply
rails (the stacked stage's sources pass under its virtual-rail tracks on li1).
Drains: a single-finger inner stage joins its nfet and pfet drains on li1 alone
(an mcon meets the channel track); every other stage runs li1 + met1 columns,
and on a multi-finger stage the li1 stops at the fingers, the met1 crosses the
channel, and an li1 strap over the gate bar contacts it at every column that
does not cross the channel (no gate sits behind more than a few squares of
poly). The driver's input pin contacts its stage-1 gate left of the island,
and above the pin square its met2 column is as narrow as its via. The router
packs the stage-output spans on met1 channel tracks (left-edge), drops met2
columns to the pins, and stacks via/via2 from the met1 rails to the met3 straps
in the x-intervals the pin columns leave free.

## Parasitics (`make parasitics`, reports/parasitics.md)

`umbrellapad/parasitics.py` compares each driver, the tri-state driver and the
receivers post-layout (the Magic R+C netlist) against the schematic (the hand
CDL written per finger by `umbrellapad/fingers.py`, with the AD/AS/PD/PS Magic
gives the same finger structure, computed from the sizing and the rule
numbers; `tests/test_parasitics.py` checks them against Magic's extraction) on
one bench: M = 10 / 100 / 1000 INV1 loads, 100 ps input, tt_025C_1v80 and
ss_100C_1v60, one ngspice process per corner (each slice its own circuit),
`method=gear reltol=1e-5 trtol=1`, outputs settled within 1 % of their rail
before each measure (else an error naming cell, corner and vector). Per node:
the extracted wiring capacitance against the gate capacitance it drives; per
vector: delay, transition and peak supply current of both views. The targets
(delay within 10 % at M = 100, the fast-edge ratio within 0.03 of the
schematic's, input pin capacitance at most 2x the stage-1 gate) are rows of the
figures list (group `parasitics`). About 55 s on two cores; run by `make test`
after the check.

Where the post-layout delay comes from (the report's last section): the same
bench at tt, M = 100 on copies of the R+C netlist with one part of the
parasitics taken out (`parasitics.VARIANTS`: no R, no C, supply R shorted,
signal R shorted) for `umb_drv_sym_x1`, `umb_drv_sym_x4` and `umb_rx`. With
the wiring C alone (no R) the drivers sit at +8..+10 % over the schematic,
with the resistance alone (no C) at +14..+26 %: the placer's wiring-C work
(issue 13) brought every internal node's wiring to 10-20 % of the gate it
drives, and what is left is mostly resistance the schematic does not have.
Nodal analysis of the extracted networks puts it in the kit's contact
resistances (Magic's sky130A tech: 585 ohm per licon on p+ diffusion, 185 on
n+, 152 on poly), which a finger column of a few contacts cannot dilute (the
1.8 V x1 output stage's pfet sources see about 29 ohm against some 300 ohm
of channel; stage 1's single pfet about 360 ohm), and in the poly of each
gate finger up to the device centre (the extractor's model) and the one-end
feed of the gate bars. Shorting the signal nets' resistance takes
`umb_drv_sym_x4` from +35 % to +15 %, the supply nets' to +28 %; on x1 each
takes about a third of the excess. The 10 % target stays a row of the
figures list.

## The slices

| slice | what | pins |
|---|---|---|
| `umb_drv_sym_x1/_x2/_x4` | symmetric 4-stage tapered driver (INV stages) | A (core), PAD (pad) |
| `umb_drv_sf_x1/_x2/_x4` | slow-fall asymmetric driver (INVD, INVU, INVD, INVU) | A, PAD |
| `umb_drv_sr_x1/_x2/_x4` | slow-rise asymmetric driver (INVU, INVD, INVU, INVD) | A, PAD |
| `umb_drv_tsf_x1` | tri-state slow-fall driver (OE = 0: PAD in Z) | A, OE (core), PAD |
| `umb_rx` | plain input receiver (INV1, INV3) | PAD (pad), Y (core) |
| `umb_rx_st` | Schmitt receiver (INV x2, INV, weak feedback inverter Y -> n1) | PAD (pad), Y (core) |
| `umb_rx_pu`, `umb_rx_pd` | receiver with a weak pull-up / pull-down (always-on long-L pfet / nfet on PAD) | PAD (pad), Y (core) |
| `umb_clamp_ggn` | grounded-gate nfet pad clamp, 38.4/0.15 um, PAD to VSS | PAD (pad), VDD, VSS |
| `umb_clamp_dio` | dual-diode pad clamp: diode_pw2nd_05v5 (VSS-PAD) and diode_pd2nw_05v5 (PAD-VDD) | PAD (pad), VDD, VSS |
| `umb_sres` | secondary stage: res_generic_po (12 squares) PAD -> PADI, grounded-gate nfet clamp on PADI | PAD (pad), PADI (core) |
| `umb_vdd`, `umb_vss` | supply slices: the strap brought to the pad edge on met2 | VDD, VSS |
| `umb_spacer_1/2/5/10/20` | spacers (widths that divide the 20 um slice) | VDD, VSS |
| `umb_corner` | 15 x 15 um corner, straps turn the corner | VDD, VSS |
| `umb_clamp_rc` | RC-triggered rail clamp (C-R timer, two inverters, 36 um nfet) | VDD, VSS |

Tri-state output stage: every output finger is in series with an enable
finger of the same width (nfet gated by OE, pfet gated by OEB) through a
series node (vssv, vddv); output and enable devices are twice the
vocabulary's INVU widths so each series pair drives like INVU. The enable
nfet sits on the PAD side of the output nfet: while OE switches with n3 held
high, vssv stays at VSS and n3 is not dragged through the output nfet's gate
capacitance (with the enable nfet at VSS, vssv fell from PAD's level and
pulled n3 down by 78-131 mV, past the 0.1 V shoot-through verdict at 4 of 8
corners; now 27-41 mV). The enable pfet stays on the VDD side: in Z the pfet
pair then leaks as a stack (an enable pfet at PAD leaks 2.7 uA alone at
ff_100C_1v95, more than the enable bench's 1 % of VDD into 10 kohm). The
enable bars run below the nfets and above the pfets; OE reaches the nfet
enable bar over met3, OEB the pfet enable bar over met2.
`umbrellapad/char/benches/tristate.py` checks, on the extracted netlist at every corner, that the output drives both levels when
enabled, floats (a 10 kohm pull to VDD/2 holds PAD within 50 mV of 0.9 V) when
disabled, and that the output gate stays at its rail while OE switches, so the
pull-up and pull-down are never on together. Its OE -> PAD arcs are
characterized on their own grid (OE transition 0.05 / 0.3 / 1.5 ns x load 5 fF,
0.3, 3, 25 pF, every corner): `three_state_enable` from Z (PAD held at the
opposite rail by a 10 kohm pull) to PAD 50 %, with its 10-90 % transition, and
`three_state_disable` as a property of the driver, not of a test load: PAD held
at VDD/2 by an ideal source, from OE 50 % until the driver's PAD current has
fallen to 10 % of its enabled value, its transition that current's fall from
90 % to 10 % (indexed by the OE transition only).  At a slow OE edge an OE arc
can be negative (the enable devices switch before OE's midpoint).  The Verilog
model carries the same arcs at 0.3 ns / 0.3 pF.

Rail clamp: a pfet capacitor from VDD and a long-L nfet resistor (gate on VDD)
to VSS form the trigger node; two inverters drive a 36 um nfet across the
rails. `umbrellapad/char/benches/clamp.py` checks on the extracted netlist that it stays off
under a 100 us VDD ramp, turns on under a 1 ns ramp, and reports its leakage at
VDD at every corner (reports/clamp.md). No ESD rating is claimed.

Receivers (`umbrellapad/char/benches/receiver.py`, reports/receivers.md): on the extracted
netlist at every corner, a 10 us triangle at PAD gives the rising and falling
input thresholds (PAD voltage when Y crosses VDD/2) and the hysteresis; the DC
current at PAD held at each rail gives the pull current; a second instance with
only 1 pF on PAD shows where a floating pad settles. The Schmitt receiver's
hysteresis comes from a weak feedback inverter from Y back to the first stage's
output (a ratioed latch the pad overdrives; its drains join n1 over met3). The
pull option is chosen by the slice placed: `umb_rx` (none), `umb_rx_pu`
(pull-up), `umb_rx_pd` (pull-down); the Verilog models carry `pullup` /
`pulldown` on PAD. Verdicts: thresholds inside 10-90 % of VDD, at least 10 % of
VDD of hysteresis for the Schmitt receiver and under 20 mV for the others, pull
currents between 1 and 100 uA, and a floating pad pulled to its rail in 2 us.

Pad clamps and the series resistor (`umbrellapad/char/benches/clamp.py`,
reports/clamp.md; the combined library's resistor models and the kit's 05v5
diode models): leakage at PAD = 0 V and VDD, the current 1 V beyond each rail,
a slow PAD ramp (0 -> VDD in 100 us: stays off), a fast step through 50 ohm
(0 -> VDD + 1.5 V in 1 ns, then -> -1.5 V: the clamped side draws over 1 mA)
and PAD's small-signal capacitance at VDD/2. The series stage's resistance is
measured (within 0.5-2x of its drawn squares x 48.2 ohm/sq) and its PADI
undershoot must stay at least 0.2 V above PAD's. Magic writes diode area and
perimeter x 1e12 / x 1e6 (what LVS compares with the CDL); the simulation
netlist is rewritten to the model's um^2 / um (`flow.diode_units`). The
grounded-gate clamp does not conduct above VDD in the kit's models (no
snapback is modelled), so it is only held to the negative side. No ESD rating
is claimed.

## The 3.3 V slices (`templates/slice_hv.toml`)

Every 3.3 V slice is 30 x 33.5 um (one size for all; LEF SITE UMB_HV_SLICE, 1 x 33.5 um) and is drawn
by the same generator from the same kinds of sources: a sizing file (or
`slice.toml`) that names `template = "slice_hv"` and its device `flavour`, and
a hand CDL. The template stacks three device regions from the core side, each
the 1.8 V frame in small (p+ band under its nfet row, n-well over its pfet row
with an n+ band, side bars):

| region | devices | supply | y (um) |
|---|---|---|---|
| core | sky130_fd_pr__*fet_01v8 | VCCD | 0.7-8.5 |
| rx | *fet_g5v0d10v5 under hvi | VCCD | 9.5-17.45 |
| io | *fet_g5v0d10v5 under hvi | VDDIO | 17.9-32.55 |

met3 straps, full width, joined by abutment: VSSIO 0.2-2.2, VSSD 2.6-4.6,
VCCD 6.5-8.5, VSSIO 9.0-11.0, VCCD 15.3-17.3, VSSIO 17.7-19.7,
VDDIO 30.8-32.8 (each guard band lies under a strap of its own net). Signal
pins are met2: core-side pins at y = 0, PAD at the top edge.

- One p-substrate: every p+ tap of a 3.3 V slice is VSSIO (Magic joins all
  substrate taps into one node, and the kit's own level shifters share one
  ground), so every nfet body in the hand CDLs is VSSIO. VSSD is a separate
  metal net carried across on its strap; no device of these slices uses it and
  the VSSD supply slice brings it to its pad.
- Thick oxide: the generator draws hvi (75/20) over the rx and io regions as one
  rectangle, 0.185 um beyond their guard bands (Magic reads the diffusion under
  it as MV devices and writes hvi and hvntm itself). The template check
  (`config.RegionTemplate.check`, the flavour's rules) keeps MV diffusion
  hvi.5+nsd/psd.5 = 0.825 um from the core n-well, hvi hvi.5 from it, HV n-wells
  nwell.8 = 2.0 um from any other n-well, each p+ band difftap.20 (+ difftap.19
  from an MV n+ band) above the n-well below, and every row within LU.2 / LU.3
  of its guard band; the rx and io p+ bands are the guard rings between
  core-supply and I/O-supply devices. A template that breaks one of these is
  refused, naming the rule (`tests/cases/template_hv_lv_too_close.toml`); the
  same layout drawn regardless is flagged by Magic's full DRC.
- The generator places each region like a 1.8 V slice (CP-SAT / z3, the
  region's flavour rules: MV diffusion spacing, n-well enclosures), routes its
  channel, and joins regions with met2 columns: a pin that gates stages in two
  regions (the level shifter's A) rises straight through both gate contacts
  (the lower stage is placed under the upper one); a net that leaves a region
  runs its bus to the x of the gate it feeds and drops a column there. A region
  without the slice's output stage packs its stages left.

| slice | what | pins |
|---|---|---|
| `umb_hv_drv_sym_x1` | 1.8 -> 3.3 V level shifter, then the symmetric 4-stage tapered driver (INV1, INV3, INV9, INV27 at K_hv) | A (core), PAD (pad) |
| `umb_hv_drv_sf_x1`, `umb_hv_drv_sr_x1` | the same level shifter, slow-fall (INVD, INVU, INVD, INVU) / slow-rise (INVU, INVD, INVU, INVD) | A, PAD |
| `umb_hv_drv_{sym,sf,sr}_x2`, `_x4` | the same at drive 2 and 4 (stage i at x 3^i; every W equals the 1.8 V slice's at the same x, L = 0.50 um; no long L: the only ratio below K_hv is INVU's nfet at x = 1) | A, PAD |
| `umb_hv_drv_tsf_x1` | tri-state slow-fall driver (OE = 0: PAD in Z): A and OE each through a level shifter, stacked output stage (below) | A, OE (core), PAD |
| `umb_hv_rx` | level-shifting receiver (x = 1, taper 2): thick-oxide INV1 on VDDIO in the io region (the input threshold: 1.31-1.83 V post-extraction over the 3.3 V corners, inside the LVCMOS 3.3 V levels 0.8 / 2.0 V), thick-oxide INV2 on VCCD in the rx region (the level-down: its gate takes 3.3 V), core INV4, INV8 | PAD (pad), Y (core) |
| `umb_hv_rx_st` | Schmitt (x = 2, taper 1.5): thick-oxide INV2, INV3 on VDDIO with a weak feedback inverter n2 -> n1 (0.42/1.0 both), level-down INV4.5 on VCCD, core INV6.75; hysteresis 360-515 mV | PAD, Y |
| `umb_hv_rx_pu`, `umb_hv_rx_pd` | `umb_hv_rx` with an always-on thick-oxide pull: pfet 0.42/2.0 VDDIO -> PAD (gate VSSIO; 9-31 uA into PAD at 0 V) / nfet 0.42/4.0 PAD -> VSSIO (gate VDDIO; 12-49 uA out of PAD at VDDIO) | PAD, Y |
| `umb_hv_vddio`, `_vssio`, `_vccd`, `_vssd` | supply slices: a met2 column from the net's strap nearest the core edge to the pad edge, with via2 arrays to every strap of the net it crosses (so the two VCCD straps, and the three VSSIO straps, are joined in metal there) | straps |
| `umb_hv_spacer_1/2/5/10/20` | spacers 1, 2, 5, 10, 20 um wide (whole 1 um sites; 20 + 10 fill one slice) | straps |
| `umb_hv_corner` | 33.5 x 33.5 um corner, all seven straps turn the corner | straps |
| `umb_hv_clamp_ggn` | grounded-gate thick-oxide nfet pad clamp, nfet_g5v0d10v5 38.4/0.50 um (12 fingers), PAD to VSSIO | PAD (pad), straps |
| `umb_hv_clamp_dio` | dual-diode pad clamp: n+ island 3.2 x 14 um (VSSIO-PAD), p+ island 6.5 x 14 um in the VDDIO n-well (PAD-VDDIO); under hvi the kit reads them as diode_pw2nd_11v0 / diode_pd2nw_11v0 | PAD (pad), straps |
| `umb_hv_clamp_rc` | RC-triggered VDDIO rail clamp, all thick oxide: pfet capacitor 13/5 um, nfet resistor 0.42/2 um (gate on VDDIO), INV1, INV4 (K_hv), clamp nfet 38.4/0.50 um | straps |

The 3.3 V clamps (`driver.region = "io"` in their sizing) are the 1.8 V clamp
kinds (`padclamp`, `rcclamp`) drawn in the io region: their rails are that
region's bands (VSSIO below, VDDIO above, every device under hvi), so the
generator, the router and the hand CDLs name VDDIO / VSSIO where the 1.8 V
clamps name VDD / VSS; VCCD and VSSD only pass through. The diode islands are
the 1.8 V diode clamp's; the kit's Magic tech and LVS read n+ / p+ islands
under the diode marker *and* hvi as its 11 V diodes (`mvndiode`, `mvpdiode`:
diode_pw2nd_11v0, diode_pd2nw_11v0; the 05v5 ones are the same islands without
hvi, which the VDDIO n-well and the 3.3 V PAD diffusion need; the kit's gpiov2
uses the 11v0 ones too). The clamp benches (`char/benches/clamp.py`) run them
at every 3.3 V corner with the rails at the corner's VDDIO (VCCD at its core
voltage), models `corners.model_lines(corner, "hvpad")` (the hv set plus the
kit's 11v0 diode model files); reports/clamp.md has their section, the
datasheets their tables, the 3.3 V Liberty their leakage and C(PAD). The rail
clamp stays off through a 100 us VDDIO power-up (peak current at most 21 uA,
clamp gate at most 0.87 V, at ff_n40C_1v95_3v60 / fs_025C_1v80_3v30), turns on
under a 1 ns ramp (8.7-17.5 mA) and holds on for 3.6-9.5 ns (reported, the clamp
gate above VDDIO / 2): the timer resistor must conduct from the lowest VDDIO
(with 0.42/6.0 um the trigger node followed VDDIO up to 0.88 V during the
power-up and the clamp drew 110 uA at ff_n40C_1v95_3v60), and the capacitor is
what the 30 um slice holds; an event of some 100 ns needs a larger timer than
fits. No ESD rating is claimed.

Level shifter (`[levelshift]` in the sizing): a core inverter A -> ab (INV1 of
the core vocabulary, on VCCD) in the core region, and in the io region a
thick-oxide latch: pull-downs n = 2.52/0.50 gated by A and ab, cross-coupled
pull-ups p = 0.42/1.00 (K_hv/2: minimum W, longer L). Its output ls = A at
3.3 V drives stage 1. Each latch half is a split-gate stage: the nfet gate bar
low in the channel (fed from a met2 column below), the pfet gate bar high (fed
from the other half's output bus: on a met1 stub, or on met2 over the channel).

Tri-state (`umb_hv_drv_tsf_x1`, `config.Sizing._hv_tristate_stages`): OE has a
level shifter of its own beside A's (core inverter OE -> OEb aligned under its
latch; latch pull-ups `levelshift.en_p`). The latch output OEls (= OE at
3.3 V) gates the enable nfets of the stacked output stage and an enable
inverter (INVU2, thick oxide) whose output OEn gates the enable pfets: the
latch's weak pull-ups alone took about 10 ns to turn 45 um of enable pfet off.
Both enables reach the enable bars on met3 between the io region's straps
(`hvlayout._route_enable_hv`: OEls from the met2 link of the latch's own pfet
gate, down 1 um and along; OEn along the channel track). Both enable devices
sit on the PAD side of the output devices (`place.stack_pattern`,
`pfet_en_out`): with the enable pfet at VDDIO, its series node swinging
VDDIO/2 coupled the held output gate up by 0.11-0.16 V through the 45 um output
pfet (extracted). The tri-state bench (`char/benches/tristate.py`: function,
Z, no shoot-through, and the OE arcs) runs at the 3.3 V corners with A and OE
on VCCD and PAD on VDDIO, its thresholds unchanged (levels 0.1 V from the rails
4.9 ns after each edge against 10 kohm to VDDIO/2, the output gate within 0.1 V
of its rail); to hold them at ss_100C_1v60_3v00 the slice departs from the
vocabulary where its sizing says so: latch pull-ups K (data) and 2K (enable)
instead of K/2, and the output pair widened (nfet 7.20, pfet 24.80 for the
vocabulary's 5.67 and 22.68, both doubled in the stack; 16 gates fill the
30 um slice).

Checks: every 3.3 V slice in `make check` as the 1.8 V ones (Magic full DRC,
the KLayout deck, netgen LVS against the hand CDL, R+C extraction, alone,
abutted x3 and between two `umb_hv_spacer_5`; the corner between two mirrored
spacers, as ring rows meet its strap arms). The device-less 3.3 V slices
(spacers, supply slices, corner) get the net check (below) in the 3.3 V
template: VDDIO, VSSIO, VCCD, VSSD distinct, every one of the seven straps (the
corner: its seven L-shaped straps) drawn in full and one net from end to end,
labels on their straps' nets, hvi allowed as the thick-oxide marker, no device,
no other net. The straps of one net are one net where the template has one of
them (VDDIO, VSSD) and in that net's supply slice (its column joins them); in
the other slices VCCD runs on two separate metal nets (the core and the rx
n-well bands) and VSSIO on three that meet in the substrate, joined by the
row's supply slices. Note: Magic 8.3.629 extracts no thick-oxide nfet after a
`drc(full)` check in the same session, so `flow.magic_checks` extracts before
it checks.

Characterization (`umbrellapad/char/benches/hv.py`, `python -m umbrellapad.char
--corners hv`, part of `make char` / the sign-off's characterization stage): the
kit-named 3.3 V corners of `umbrellapad/corners.py` (a corner with the core and
the I/O voltage: tt_025C_1v80_3v30, ss_100C_1v60_3v00, ff_n40C_1v95_3v60,
sf_025C_1v80_3v30, fs_025C_1v80_3v30), one circuit per cell in the corner's
ngspice session, the engine's step control and settle checks, every supply its
own source. Models: `corners.model_lines(corner, "hv")` takes from the kit's
ngspice library only what the slices use -- the lines of
`libs.tech/ngspice/corners/<process>.spice` that include the corner and
mismatch files of nfet/pfet_g5v0d10v5 and nfet/pfet_01v8, the LOD parameters
and the parameter block of `all.spice` -- and loads in 0.5 s instead of the
whole section's 35 s with identical results (`tests/test_hv.py` compares both on
a thick-oxide and a core inverter at tt). The combined library stops on the
g5v0d10v5 ESD fet.

- drivers: A 0 -> VCCD, PAD loaded by 5, 10 and 25 pF (proof) and the pad
  drivers' Liberty grid (input transition 0.05 / 0.3 / 1.5 ns x PAD load 0.005,
  0.05, 0.3, 1, 3, 10, 25 pF);
- receivers: PAD 0 -> VDDIO, Y behind 10, 100 and 1000 minimum core inverters
  (proof) and the 1.8 V receivers' grid PAD transition 0.05 / 0.2 / 1 / 4 ns x
  Y load 0.001 ... 0.3 pF; input thresholds from a DC sweep of PAD up and down;
  the pull current (PAD held at 0 V and at VDDIO) and an open PAD (1 pF from
  VDDIO/2, read after 2 us). The input stage on VDDIO switches below VDDIO/2
  at sf and the level-down stage (low threshold in VCCD) lags a rising PAD
  and leads a falling one, so the two cancel and the 50 % delay stays positive
  to 4 ns (lowest 0.19 ns, the Schmitt at sf; the figures row `hv_rx_slew`).
  A Schmitt slice needs a hysteresis of at least 10 % of VDDIO, a pull
  1-100 uA and an open PAD at its rail (the 1.8 V receivers' verdict).

The check (tt and ss) and the sign-off's post-layout stage judge every 3.3 V
slice from these results (output follows at every proof load; receiver
thresholds inside 10-90 % of VDDIO, hysteresis only with feedback, pulls); with every 3.3 V corner
characterized the post-layout stage (and `make hv`) writes reports/hv_bench.md
and the figures group `hv` (drivers, receiver thresholds, the proof: each
asymmetric driver's slow-edge supply peak and fast-edge delay against the
symmetric one's of the same drive). `make hv` also re-simulates one arc of
every 3.3 V timing slice between grid points against its Liberty table
(`python -m umbrellapad.char.arccheck --hv`, within 10 %, about 19 s; not in the
sign-off).

Views (`make views`): `lib/umbrellapad_hv__<corner>.lib` per 3.3 V corner with
every 3.3 V slice (pg_pins VCCD, VDDIO, VSSIO, VSSD with their voltage_map; A
and Y related to VCCD, PAD to VDDIO; internal power: the energy from the
supplies of the cell's devices less their static power over the window, less
C x V x the output's swing on its rising edge), sane by `umbrellapad.char.sanity`;
the Verilog with a specify block read from the tt_025C_1v80_3v30 Liberty
(drivers 100 ps into 10 pF, receivers 100 ps into 100 core inverters); LEF; datasheets
(`make datasheet`). `tests/test_hv_views.py` regenerates and compares them.

### The 3.3 V proof, mismatch, SSN and kit comparison (`make hv-reports`)

Each runs over the slice list's 3.3 V drivers (`umb_hv_drv_<kind>_x<d>`: an
asymmetric kind ends in `sf` or `sr` and is compared with `sym` of its drive),
so new drives and the tri-state driver join without a code change.

- `make hv-proof` (`umbrellapad/hvproof.py`, reports/hv_proof.md, figures
  group `hv_proof`): from the characterization at every 3.3 V corner, PAD at
  5, 10 and 25 pF: each asymmetric driver's slow-edge peak I/O current (the
  larger of the VDDIO and VSSIO peaks) below the symmetric driver's, its fast
  edge no slower, and the stated ratios (<= 0.55, <= 0.85); the receivers behind
  10 / 100 / 1000 minimum core inverters. About 1 s (it simulates nothing);
  in `make test`.
- `make hv-mismatch` (`umbrellapad/hvmismatch.py`, reports/hv_mismatch.md,
  group `hv_mismatch`): the machinery of `umbrellapad/mismatch.py` on the 3.3 V
  bench at 10 pF, tt and ss, with `mc_mm_switch=1` in the kit's ngspice models
  (thick-oxide mismatch on toxe, voff and nfactor, slopes from the kit's
  `*_g5v0d10v5__mismatch.corner.spice`). Its figure rows are the committed
  full run's (reports/figures_full/hv_mismatch.json); `make test` re-runs the
  first samples of every driver's first chunk and checks them against the
  committed ones (as `make mismatch`, below).
- `make hv-ssn` (`umbrellapad/hvssn.py`, reports/hv_ssn.md): the bench of
  `umbrellapad/ssn.py` with the 3.3 V slices, the VDDIO / VSSIO supply slices
  and the 3.3 V template's straps; inputs swing VCCD, outputs VDDIO. Not in
  `make test` (its smallest set costs about 140 s of ngspice).
- `make hv-kitref` (`umbrellapad/hvkitref.py`, reports/hv_kitref.md): gpiov2
  (`umbrellapad/kitgpio.py`, DM = 110, SLOW = 0 and 1) at every 3.3 V corner on
  the same loads, beside our drivers; a session that fails is reported as
  blocked with its error. Not in `make test` (the kit's full library takes
  100 s or more to load per session).

## Checks (`make test`, `umbrellapad/signoff.py`)

The sign-off runs timed stages and prints a summary table (cell x check,
the damaged copies and the check that caught each, stage wall and CPU
seconds); it fails on any error. Stages that do not read each other's output
run side by side, two at a time on two cores (`signoff.STAGES` names what each
reads: the characterization, parasitics, SSN and the Liberty arcs after the
check; the proof, kit references and mismatch after the characterization; the
unit tests after everything), so no core idles behind a one-core stage (the
gpiov2's library load, a last corner). The unit tests run one process per test
module, two modules at a time, the longest first (`python -m
umbrellapad.testrun`: each module's verbose output whole, a time per test, the
slowest listed at the end). A module fails the run when it skips a test (by
decorator, `skipTest`, in `setUpClass` or at import), counts an expected
failure or runs no test; `tests/test_testrun.py` (2 s) runs throwaway modules
of each kind from a temporary folder through the runner. The kit's KLayout deck runs in a long-lived KLayout
per worker (`tools.KLayoutDRC`: a fresh DRC engine per run, the report byte for
byte that of `klayout -b -r`, `tests/test_klayout.py`), which saves KLayout's
start-up (about 2.5 s of CPU) on each of the ~100 runs. Tests that compare
committed views with a fresh generation read the build's generation when its
source stamp (`build/reports/sources.json`, written by the build) matches the
sources. The sign-off itself fails when the run regenerates any committed
file under reports/, lib/ or cells/ differently from what it found there
(`signoff.snapshot` / `changed`; the figures list's own `ci` row, the run's
wall time, aside): in a clean clone that is exactly "committed equals
regenerated" for every report the sign-off writes (proof, parasitics,
receivers, clamps, the 3.3 V proof, the figures list).

- Magic DRC (`drc(full)`, whole cell) and the kit's KLayout deck
  `sky130A_mr.drc` with feol, beol and offgrid: every slice alone, three abutted
  copies, each slice between two `umb_spacer_5` spacers, and a strip of eight
  different slices (which is also LVS-checked against a netlist composed of the
  slices' hand CDLs).
- netgen LVS against the hand CDL (property errors count as a mismatch), and
  the CDL's port order (`flow.slice_lvs`): netgen pairs a cell's top-level pins
  by name, so two ports exchanged in the `.SUBCKT` line still "match uniquely",
  while every netlist that instantiates the slice by position (a pad cell's hand
  CDL, the library CDL build/lib/umbrellapad.cdl) is then wired wrong; the
  `.SUBCKT` line must list the pins in the order the slice declares them
  independently of the CDL (`slices.declared_pins`: the sizing's pins, input,
  enable, output, then the supplies; a ring slice's straps, sorted), else the
  slice's LVS fails naming the ports out of place (the net check below makes the
  same comparison). The slices without devices (spacers, VDD / VSS slices, corner; the 3.3 V
  spacer, supply slices and corner), which netgen cannot compare ("no elements
  ... Not checked"), get a net check instead (`umbrellapad/netcheck.py`, column
  "net check"): on KLayout's connectivity of the sign-off GDS and Magic's
  extraction, the supplies are distinct nets, every pin label lies on its
  strap's net, each met3 strap is drawn in full and one net reaches both side
  edges (the corner: both arm ends), there is no device and no other net.
- Magic R+C extraction (`flow.rc_extract`, below); the post-layout verdicts
  (`flow postlayout`, from the characterization at tt_025C_1v80 and
  ss_100C_1v60): drivers follow their input at 10, 100 and 1000
  minimum-inverter loads, receivers at 10 and 100, and each bench's verdict
  (tri-state, receiver, clamps) holds.
- `make parasitics`: post-layout vs schematic per node and vector
  (reports/parasitics.md, figures group `parasitics`).
- `make char`: the characterization (below): every slice at the kit's eight
  PVT corners; then the Liberty sanity check (`python -m umbrellapad.char.sanity`).
- `make proof`: the technique's proof (reports/proof.md): at every corner,
  drive and load the asymmetric driver's slow-edge supply peak is below the
  symmetric driver's and its fast edge is no slower.
- unit tests: the rule table against the kit, sizing and long-L rule,
  extracted W/L against the sizing, finger invariants on Magic's GDS,
  determinism, CP-SAT and z3 agreeing, bad inputs (clear error naming the file
  and field, nothing left behind), committed LEF / Liberty / Verilog / datasheets equal the
  regenerated ones, one arc per cell re-simulated within 10 % of its table,
  OpenSTA and Yosys read the Liberty, the Verilog model agrees with the
  extracted netlist, OpenROAD abuts the LEFs, a kit-copy search (every
  sky130_fd_sc_hd and sky130_fd_io cell with a transistor, at any placement and
  in all 8 orientations, found when the slice covers >= 95 % of its diff / poly
  / li1 / met1 area; build/reports/xor.md; not searched: cells without a gate
  and the 953 single-transistor device primitives, `nfet_CDNS_*`,
  `sky130_fd_pr__*` and the like, which match any of our fingers of their W, L
  and contact count by construction: searched once, 17 of them were found in 11
  of the 53 slices at 95.5-100 %, no other kit cell; the 16 single-transistor
  cells with a name of their own are searched, and a planted
  `sky130_fd_sc_hd__lpflow_bleeder_1` is found), the 1.8 V ring and the mixed ring
  (`tests/test_ring.py`, `tests/test_ring_hv.py`: each built once, every check on it), and damaged copies that
  must be caught (a spacing cut below its rule, the only contact of a node
  removed, an inner node cut, a CDL gate/drain swap, a LEF pin moved off its
  shape, the faults only LVS can see on copies of the hand CDL (layout
  untouched; on `umb_drv_sym_x1` and `umb_hv_drv_sym_x1`, each through the
  slice's LVS and that of the pad cell instantiating it, its reference composed
  with the copy): the widest device's W times 1 + 1.2 x the W tolerance of the
  kit's netgen setup (read from `sky130A_setup.tcl`, 0.01: x1.012, caught as a
  property error) and times 1 + 0.8 x it (x1.008, clean: the tolerance is the
  setup's), its L times 1 + 1.2 x the L tolerance (caught), two ports
  exchanged in the `.SUBCKT` line (caught by the slice's port order; netgen
  alone matches it; the 1.8 V pad cell's LVS fails too, the 3.3 V one's CDL is
  composed by port name and follows the exchange), a Liberty delay halved, INVD and INVU exchanged, A and OE swapped on
  the tri-state slice, the RC clamp's trigger node cut, the diode marker
  removed from the diode clamp, the Schmitt receiver's feedback link cut, a
  VDD-VSS met3 bridge, a cut supply strap, a cut corner arm (net check), a
  driver's n-well tap removed: Magic DRC nwell.4; the kit's KLayout deck has
  no n-well tap rule; on `umb_hv_drv_sym_x1`: the level shifter's two inputs
  swapped (the A and ab met2 columns crossed on met3, a copy Magic's DRC
  passes), the thick-oxide devices without hvi (read as 1.8 V devices), VDDIO
  shorted to VCCD by a met4 bridge: each caught by LVS; on `umb_hv_vddio`: a
  VDDIO-VSSIO met3 bridge, caught by the net check; on `umb_hv_drv_tsf_x1`:
  the met3 run of the level-shifted enable removed, caught by LVS).
- the pad cells (`umbrellapad/iocheck.py`): every one alone and all of them in
  an abutted strip, Magic DRC, the kit's KLayout deck and LVS (see "Pad cells").
- the schematic's per-finger junctions against Magic's, a wire-capacitance
  typo in the rule table, an output that does not settle in the parasitics
  bench.
- a second strip (`strip_io`: VSS, diode clamp, series resistor, the three new
  receivers, grounded-gate clamp, RC clamp, VDD) is DRC- and LVS-checked the
  same way.
- the kit references, reduced (`python -m umbrellapad.kitref --ci`,
  build/kitref/ci/): the kit's sky130_fd_sc_hd clkbuf_1..16 and our nine driver
  CDLs in the characterization's timing bench at the typical corner, our
  post-layout figures beside them, and sky130_fd_io gpiov2 at VDDIO 3.3 V into
  100 x C_in(INV1) on the kit's full ngspice library (about 3 min on one core,
  nearly all of it the gpiov2: 85-120 s to load the library, two operating
  points of 9 s, about 55 s for its transient; the clkbuf session, 12 s, runs
  beside it); tests/test_kitref.py (4 s) reads it. `make kitref` runs the whole
  comparison (every corner, gpiov2 at 3.3 and 1.8 V and three loads, the
  step-control re-runs; about 17 min) and rewrites reports/kitref.md.
- the figures list (`python -m umbrellapad.figures`, reports/figures.md): every
  stated target with its measured value.

### Views held to simulation, and every gate at its limit

- Every Liberty entry type against a simulation that is not the
  characterization's (`python -m umbrellapad.libcheck`, stage "Liberty
  entries"; `umbrellapad/libcheck/`; the four files' cells side by side on every
  core, the longest first: about 450 s of CPU, 230 s on 2 cores; the logic
  vectors and the leakage points' own deck added 16 %, measured side by side
  with the check before them): the committed
  typical and slow files of both families
  (tt_025C_1v80, ss_100C_1v60, tt_025C_1v80_3v30, ss_100C_1v60_3v00), every
  cell. Its own decks (per cell: the leakage operating points, gmin and abstol
  1e-18 and 1000 Newton steps, in one deck of their own; the logic vectors, every arc's points
  and every pin's capacitance in another; a three-state cell's logic vectors
  first, and two more for its enable and disable arcs), its own `ngspice -b`
  processes, ngspice's `meas` on the
  cell's R+C-extracted netlist (a cell without timing arcs and without an R+C
  extraction: its LVS extraction, for its DC entries), what it simulates read
  from the Liberty entry itself (pins, supplies, three-state, the tables'
  index values). Compared: cell_rise, cell_fall, rise_transition,
  fall_transition at three points of each table (the fast corner's second
  load, the middle, the slow corner's next-to-last load), rise_power and
  fall_power at the same points (the powered supplies' energy over each edge's
  window less their static power, less C x V_out x the output's swing on the
  rising output), three_state_enable at two points and three_state_disable at
  two OE transitions (delays and transitions), every input pin's capacitance
  (large-signal: the charge into the pin over a 50 ps edge's settled window
  less its static current, / its swing, every output starting from the weak
  bias below, released before the first edge; a pin without an arc, a clamp's
  or the bond pad's PAD: small-signal at half its swing), leakage_power per
  `when` and pg pin, cell_leakage_power, each output's `function` and
  `three_state`, and each arc's `timing_sense`. Three verdicts
  (`libcheck/compare.py`), each one small function held at its limits:
  - `within`: the table within its kind's tolerance of the simulation, or
    within a floor near zero (0.1 ps, 1e-6 pJ, 1e-5 pF, 1e-4 nW: below 0.1 pW
    two operating points of one netlist differ by up to 3e-5 nW). The
    tolerances, from the check's agreement measured on the committed typical
    and slow files of both families (the worst entry of each kind):
    delays and transitions 10 % (`compare.TOL`: the 1.8 V tri-state's 0 -> Z
    disable delay 3.6-6.3 % at ss_100C_1v60, 1.0-5.7 % at tt_025C_1v80 (0.7-1.4
    ps of 12-24 ps; the check's value stays within 0.5 % with steps 100 times
    finer); every other delay and transition within 2.8 % (the 3.3 V slices'
    fall at the fastest point, ss_100C_1v60_3v00), the 1.8 V ones within 2.3 %
    (the output pad's enable delay, composed)), pin capacitance 10 %
    (`compare.TOL`: the ESD clamps' small-signal PAD capacitance 2.1-5.1 %
    above the Liberty, whose 10 mV step reads low where ngspice's ac analysis
    is flat from 1 MHz to 1 GHz and the large-signal charge agrees; every other
    pin within 1.3 %), internal energy 5 % (`compare.TOL_ENERGY`: the
    3.3 V output pads within 1.2 %, the slices' both edges within 0.7 %, the
    1.8 V cells within 0.35 %; the pads' fall_power once read 0.7-2.7 % above
    their own netlist's, about 0.037 pJ at tt_025C_1v80_3v30: the check's
    simulation left out their VCCD energy, because their VCCD devices sat on
    the second VCCD strap's piece, whose nodes were named VCCD__1.tN and so
    belonged to no supply; the netlist now names a piece's nodes after its net,
    VCCD.tM, see "The R+C extraction"),
    leakage 1 % (`compare.TOL_LEAKAGE`: worst 0.12 % above the floor). Measured
    on the committed files of 40d1ac5 (the 3.3 V cells extracted with their
    supplies at every strap; before that the 3.3 V input pads' Y fall transition
    was 9.2 % off, composed from their slice).
  - `ordered`, the identity of sibling entries: cell_rise and cell_fall,
    rise_transition and fall_transition (of every combinational, enable and
    disable arc), rise_power and fall_power, and the leakage_power of every two
    `when` states of one pg pin. Where their two simulations differ by more
    than 1 % of the larger (`compare.RESOLUTION`) and by more than the floor,
    the two table values must differ in the same direction (as given, the pair
    is nearer its two simulations than exchanged); an exchanged pair, or one
    value given for both, fails whatever the tolerance ("cell_rise exchanged
    with cell_fall"). Many pairs of the typical files have their two edges
    within 10 % of each other at every point checked, where the check's one
    10 % tolerance let an exchange through (1.8 V: the receivers' and input
    pads' delays, output pads' delays, transitions and power, the series stage's delays and
    transitions 2.2-2.5 %, the drivers' power 2.0-5.2 %; 3.3 V: the drivers'
    and pads' power, the tri-state's enable and disable transitions, two
    receivers' leakage states); tests/test_libcheck.py exchanges all of them
    (13 pairs at 1.8 V, 18 at 3.3 V, in one copy per family) and each is caught
    as exchanged. 1 % is what the check resolves: the two edges' residuals
    against the slices' tables differ by at most 0.6 % at the typical corners
    (1.6 % at ss_100C_1v60_3v00, the 3.3 V slices' fastest point, where their
    edges are far more apart). Where a table's own differential error exceeds
    its edges' separation, it orders them wrongly and the check says so (it
    said so of the 3.3 V output pads' fall_power while the check's own
    simulation of them missed their VCCD energy, above).
  - the logic: every vector of the inputs (each at ground or its related
    supply) is an operating point of the R+C netlist with each output biased
    by 100 kohm to half its swing (`bench.RFB`); `level` reads the output as 1
    or 0 within 10 % of its swing of its rail, Z within 10 % of the bias,
    otherwise X (`compare.LEVEL`); it must be what the output's `function`
    gives, or Z where its `three_state` is true (a failure names the cell, the
    pin, the expressions and the vector). A three-state cell runs its vectors
    first, and every bench holds its enable pin at the level the simulation
    shows to enable it (the `three_state` expression is held to the vectors,
    never read for a bench). Each arc's `timing_sense` must be the unateness of
    `function` in its pin (combinational arcs), and for the enable / disable
    arcs positive_unate / negative_unate when the pin enables as it rises
    (from `three_state`), the opposite otherwise. An expression that does not
    parse (`libcheck/logic.py`: ! ' prefix and postfix inversion, ^, & * and
    space, | +, parentheses, 0, 1, by Liberty precedence) or names a pin that
    is not an input is an error naming the file, the cell, the pin and the
    attribute. About one second per cell.
  Simulations are kept per cell with the digest of what they depend on
  (build/libcheck/sims/), so copies of a file that differ in values only (or in
  their expressions) share them. When this check first ran, on the library as
  it then stood, it found
  more than the case it was written for: the pull receivers' PAD capacitance
  and fall power (the pull's DC current over the window), the clamps' PAD
  capacitance 27-32 % low (the clamp bench's 10 mV step at ngspice's default
  tolerance), the diode clamps' leakage at PAD = VDD read as 0 (through a
  1 mohm series resistor, below double precision), the 3.3 V drivers' rise
  power at 10 pF 12-25 % low (a trapezoid over the samples where the 1.8 V
  bench already used charge meters), the tri-state slice's power 10-15 % off
  (its enable pin tied to the cell's VDD), the pad cells' power 15-60 % off
  (their clamps' capacitance counted as a capacitance to ground on the rising
  edge), the 1.8 V input pads' delays 10-57 % off (the series stage's arc and
  the receiver's composed), the 3.3 V tri-state pad's transitions 13-21 % off;
  each is mended (below, "Characterization"), and the library is regenerated.
  The check's own method was mended once since: its input-capacitance runs
  started from an operating point in which a high-impedance output floats
  where leakage puts it, and a tri-state's OE charge depends on where PAD
  starts (4.8 % above the Liberty at tt_025C_1v80, 6.4 % at ss_100C_1v60,
  floating; 0.6 % and 0.8 % from half VDD, as the characterization holds it).
- Every Verilog specify delay against the Liberty it names
  (`python -m umbrellapad.vlogcheck`, stage "Verilog delays"): a view states the
  Liberty file, input transition and load its delays were read at; each path is
  read back there (bilinear) and must agree within 2 % (`vlogcheck.within`:
  4-digit rounding is 0.05 %; a factor of 2 and exchanged edges are far
  outside; or within 1 ps, `vlogcheck.FLOOR_NS`). The views' delays are read from the typical Liberty by
  `umbrellapad.verilog` (1.8 V: 100 ps, 100 x C_in(INV1) at the corner;
  3.3 V drivers 100 ps into 10 pF, receivers as the 1.8 V ones; OE arcs at the
  enable grid's [1][1]), so a timing tool and a simulator see the same numbers
  (the receivers' views were off their Liberty by up to 8 % when they came
  from a separate run). A cell with arcs in its family's typical Liberty needs
  a specify path for each: a view without one fails, naming the arc. The
  signal pad cells' views were structural over their parts, so a simulator
  summed the slices' delays while a timing tool read the pad cells' own
  entries (up to 21 % slower: the slice also drives the pad's clamps and bond
  pad); each is now its logic part's function with the specify delays of its
  own entry at the same condition (`ioviews.signal_text`), and
  `vlogcheck.simulate` (iverilog -gspecify) shows the same numbers
  (tests/test_padviews.py: the structural model fails both).
- No Liberty entry depends on the simulation window (`python -m
  umbrellapad.char.windows`, stage "window check"): every receiver and input
  pad (with and without a pull), the series stage and the tri-state drivers
  and pad are characterized again at the typical corner with every window
  doubled (build/char_windows/); the input capacitance and every internal
  power, delay and transition of the grid must stay within 5 %
  (`windows.within`; or within a floor near zero, `windows.FLOORS`: 0.01 fF,
  1e-4 pJ, 0.1 ps). Measured: the largest change 0.4 %. On the window's raw
  charges (what the Liberty took before) umb_rx_pu's PAD capacitance and
  fall_power move (tests/test_libcheck.py).
- The arc check (`python -m umbrellapad.char.arccheck`) judges any Liberty
  file against the sign-off's re-simulation: `--lib FILE` reads the run's
  build/reports/arccheck.json (`arccheck.within`: strictly below 10 %).
- Every gate at its limit: each tolerance, bound and verdict limit of the
  sign-off is a named constant judged by one small function the sign-off
  itself calls (the settle tests of the benches, the receiver, tri-state,
  clamp and DC-output verdicts, the proof and figure targets, the step-control
  and merged-netlist tolerances, the extraction bounds, the committed-sample
  tolerance, the kit-copy threshold, the Liberty sanity rules, the ring checks,
  and the four checks above). tests/test_gates.py and tests/test_libcheck.py
  feed each function values just past its limit, on each side and for each
  kind of quantity it judges (and each floor), which must fail, and values
  just inside, which must pass (10 % of the limit's distance beyond or short of
  it; a strict comparison also gets a value exactly at the limit; the ring
  checks the 1 nm step of the layout grid); the Liberty and Verilog checks also
  run whole on copies of the committed files scaled just past and just inside,
  both sides, every kind. The four checks above read their constants when
  called (never a default argument bound at import), and tests/test_libcheck.py
  states each limit as this README does (the numbers written in the test, not
  read from the module it tests). A gate loosened in any way (its limit scaled,
  `<` made `<=`, one side dropped) fails a test; the shared case c-gate-tols
  loosens each check's constant in a process of its own and runs the tests
  that hold it (`umbrellapad.cases.GATE_TESTS`), which must fail.
- The request's stated values (`python -m umbrellapad.specvalues [SPEC.toml]`,
  tests/test_spec.py, about 8 s): tests/cases/request_values.toml transcribes
  the request's proof conditions (loads of 10, 100 and 1000 minimum
  inverters, a 100 ps input, the processes tt, ss, ff, sf, fs), the minimum
  inverter (INV1: nfet 0.42 / pfet 0.84 / L 0.15 um) and the driver (4
  stages, taper 3, x from 1, 2, 3, 4, 8). The checker reads the library where
  it uses these values: the vectors `umbrellapad.proof` reads, each driver's
  bench vectors as applied to the circuit (the load's inverter count, the
  input ramp's 10-90 % time), the subcircuit the load instance calls, the
  sizing files, and the committed proof report's table. Any difference fails,
  naming the value and both numbers; a malformed spec is an error naming the
  file and the field. It also holds every value the project states in prose
  (this README, docstrings, report and view headers, the Liberty templates,
  the ring's constraints as `ringsta` writes them) to the value the code uses;
  a statement that is reworded or gone fails too.

### The shared cases (`python -m umbrellapad.cases`)

Inputs from outside the project, each with its expected verdict in its README:
`../shared/cases/` when it is there, else their copies in
tests/fixtures/cases/ (taken by `cp`). The sign-off runs them last, after the
unit tests (stage "shared cases"); a case folder without a runner in
`umbrellapad/cases.py` is an error. c-nokit (`make` with PDK=nokit), c-spec-values
(the spec and the proof loads (10, 100, 300)), c-verilog-delays (each view through
vlogcheck), c-lib-entries (each Liberty copy through libcheck), c-gate-limits
(each copy through the arc check as the sign-off ran it), c-pull-cap (the
committed PAD capacitances, the window doubling of its six cells), c-lvs-only
(each CDL copy, in place of the hand CDL of the slice its `.SUBCKT` line names,
through the slice's LVS, netgen and port order, and the LVS of every pad cell
instantiating the slice, its reference composed with the copy; a verdict naming
a property error on W or L needs netgen's property error on it; work in
build/cases/c-lvs-only/), c-hv-tsf (every output pad cell at least as slow as
its slice in every committed Liberty file, and no device terminal on a port
node of their R+C netlists), c-pad-verilog (every signal pad cell's committed
model compiled with its parts' by `iverilog -gspecify`: the delay the
simulator shows within 2 % of the pad cell's own Liberty entry at its logic
part's stated condition; its README's table lists the views at its commit,
structural then, whose delays were the slices'), c-gate-tols
(each README row's `module.CONST = value` applied in a process of its own
before anything is imported, the tests that hold that module's gate run
there, unmutated first: each must give the row's verdict; an unknown module is
an error), c-lib-swaps and c-lib-function (each Liberty copy through libcheck:
the unchanged copy must pass, each damaged copy must fail on the cell its
README names, with the entry it names (the function), and on nothing the
unchanged copy does not also fail on).
c-lib-entries' copies are of the library at 3b5b369: besides the pull
receivers (which its README expects), the check reports in every copy the
other entries that were wrong there and are mended now (the clamps' PAD
capacitance and the diode clamp's leakage, the pad cells' power and the input
pads' delays, the tri-state slice's power); the runner holds each damaged copy
to failing on its damaged entry and on nothing its unchanged sibling does not
also fail on.

### The R+C extraction (`flow.rc_extract`, `make extraction`)

`extract all`, then `select top cell` and `extresist all`: Magic 8.3's
`extresist` works on the cell under the box, and in batch nothing sets the box
until `select top cell` (without it the command logs `Couldn't find def
corresponding to box` and does nothing; the flow fails on that line and on
any net of the `.ext` that extresist did not give a network). extresist
spreads over each net's new nodes the sum of the net's *coupling* capacitors
(moved to the substrate) and ext2spice then also keeps those couplings and the
net's lumped substrate capacitance: every coupling counted three times.
`flow.ground_caps_once` rescales each net's node capacitors to the net's own
substrate capacitance (spread by area along the net), takes that lumped value
off, and leaves the couplings once, so per net the R+C netlist holds what
Magic's plain C extraction holds. `canonical_netlist` sorts the elements;
with the fixed folder and `setarch -R` the same layout gives the same file.

A supply enters a cell at its straps. extresist drives each net from one
point, a port label of the net; a device terminal it cannot reach from there
it ties to that point with no resistance ("Missing terminal connection").
The 3.3 V slices have three VSSIO straps (and two VCCD) whose metal joins
nowhere in the cell: the p-taps and the substrate join them (and the ring, at
the supply pads). Magic names the whole net after one label, extresist
started at one strap, and the devices on another strap's metal were tied to
the port: in `umb_io_hv_drv_tsf_x1` the output stage's pull-down sources sat
on the VSSIO port, 0 ohm, where its slice had 62.5 ohm of strap-to-device
wiring, and the pad cell fell 11 % sooner than its slice (fall transition
12-21 % shorter at every 3.3 V corner). Now (`flow.split_pieces`,
`join_pieces`) a port whose labels lie on separate pieces of metal gets one
name per piece (NAME, NAME__1, ...: one drive point on each strap), the
extraction's copy has the p-tap diffusion and its contacts erased (so the
substrate joins no metal: `flow.TAP_LAYERS`; the devices' bodies keep the
substrate's name from the plain extraction), and the netlist joins the
pieces at the port again: the supply enters at every strap, as in the ring.
A further piece's own nodes are named after the net (NAME__k.tN becomes
NAME.tM, M = k x 100000 + N), so every reader that takes a node's net from
its name finds it. The netlists so extracted needed more Newton steps at
gmin 1e-18: the leakage operating points of the characterization and of the
Liberty check run with ngspice's DC iteration limit at 1000 (the 3.3 V
tri-state pad at sf_025C_1v80_3v30 ran out of the default 100, then of gmin
and source stepping, 80 s of CPU; a DC solution that still fails is retried
once after a `reset` that replays the session's options and alters,
`ngspice.Session.solve`), and the check holds a three-state output that a
leakage state disables at half its swing (`libcheck.bench.static_bias`).
A cell whose ports each lie on one piece (every 1.8 V cell) is extracted as
before. The flow fails on any "Missing ... connection" line of extresist's
log and on any MOSFET drain or source on a port node of the R+C netlist
(`flow.port_terminals`); stage "pad cells vs slices"
(`python -m umbrellapad.libcheck.padslice`) holds every output pad cell at
least as slow as its slice, within 0.5 %, at every point of every corner
file of both families: A -> PAD delays and transitions, OE -> PAD enable
delays (not the enable transitions: the pull-up turns on only as fast as its
gate, so PAD follows the gate at a small load and lags, then moves faster, at
a larger one -- `umb_drv_tsf_x1` 0.466 ns at 5 fF, 0.361 ns at 0.3 pF; not
the input pads: the pull's current through the series stage offsets PADI by
some mV and moves one edge's crossing earlier at a 4 ns PAD transition).
tests/test_padslice.py feeds it a pad cell's table set to its slice's x 0.90
(caught) and x 0.999 (not), per table and timing type, and the flow's new
errors their damaged inputs.

`make extraction` (about 3 min on two cores) writes reports/extraction.md:
per-net C and R of `umb_drv_sf_x1` from both extractors, the main couplings,
the adjustments and exclusions with their sizes, a met1 line, plate and pair
and a poly gate against the kit's coefficients (hand), the kit's OpenRCX table
and a FastCap2 solve, and the capacitance check on `umb_drv_sf_x1` and
`umb_drv_sym_x4`; reports/extraction_survey.md, the same on every slice with
devices (it fails when any slice fails, or when the diode clamp's exclusion
has lost its reason); and reports/extraction_fastcap.json, the two FastCap2
solves of the met1 pair with their inputs (run times:
build/extraction/times.json). `tests/test_extraction.py` (part of `make test`)
makes the runs of reports/extraction.md (`extraction.collect`: each layout
once per extractor, KPEX single-threaded, one run per core: KPEX's RC mode on
`umb_drv_sf_x1`, whose capacitors summed per pair of nets are its CC mode's, CC
mode on `umb_drv_sym_x4`, the five structures; the flow's R+C netlists are the
build's; the field solves, of a fixed structure, are read from
reports/extraction_fastcap.json and refused when their inputs, the solver
script, the pair or the mesh, are not today's), regenerates the report and
fails when it differs from the committed file (about 23 s wall, 40 s of CPU on
two cores; the all-slices survey, 22 KPEX runs and the two solves, took 480 s
of CPU in the sign-off and is `make extraction`'s). Its checks:

- capacitance, per net, on `umb_drv_sf_x1` and `umb_drv_sym_x4` (`make
  extraction`: every slice with devices but the diode clamp): the R+C
  netlist's total against KPEX's within 20 % (`extraction.BOUND`; over every
  slice -18 % .. +7 %);
- resistance, the paths of `umb_drv_sf_x1` (Magic R+C against KPEX RC): a path
  through poly (the input pin to its gates, an internal net's drains to its
  gates; 150-530 ohm) within 10 % (measured -4 .. +5 %); a metal path (PAD pin
  to drains, VDD / VSS pin to sources; 12-16 ohm, mostly diffusion contacts)
  within 5 ohm (measured +1.9 .. +3.2 ohm, +14 .. +27 %: Magic lumps each contact
  area into one resistor with a cut count from its area, KPEX has a resistor per
  drawn cut; 5 ohm is 1.3 % of this driver's output resistance, from its
  Liberty's delay slope at tt) (`extraction.R_BOUND_GATE`, `R_BOUND_METAL`);
- damaged cases that must fail: one net's capacitance doubled; extresist's
  capacitors as written; extresist without a box; one poly resistor of the gate
  net n2 scaled by 1.5 (the series one: +23 % on the path); every resistor of
  PAD scaled by 1.5.

What the comparison adjusts and leaves out (each stated with its reason and
its size in the report's "Adjustments and exclusions", regenerated and checked):
KPEX's sidewall capacitors at the kit's coefficient (KPEX 0.6 halves it; the
met1 pairs put the kit's value next to OpenRCX and the field solve; +3 .. +64 %
on a net); KPEX's poly sidewall left out (gate to gate across the diffusion,
which Magic does not model; 0 .. -41 % on a net); the VDD-VSS capacitor left out
(Magic's n-well area capacitance, which KPEX's technology lacks: Magic 23-32 fF,
KPEX 4-10 fF); the diode clamp not checked (KPEX's LVS extracts one of its two
diodes and counts the other's diffusion as wiring: -37 .. -65 % on its nets;
`make extraction` fails once KPEX extracts both).

Other targets: `make mismatch` (the kit's mismatch statistics,
reports/mismatch.md: 200 samples per driver; its figure rows are committed in
reports/figures_full/mismatch.json and the first 5 samples of every driver's
first chunk in reports/mismatch_samples.json: each chunk's seed
is fixed, so the sign-off re-runs those samples, with the mismatch off as well,
and fails unless they equal the committed ones to 1e-6: a changed netlist,
bench or model that moves the statistics cannot pass with a stale report), `make kitref` (each driver beside sky130_fd_sc_hd clock
buffers and sky130_fd_io gpiov2, reports/kitref.md; needs `make char` for the
nine drivers at every corner), `make datasheet`
(`cells/<slice>/<slice>_datasheet.md`, plots in build/datasheets),
`python -m umbrellapad.speed` (session vs one process per run,
reports/speed.md), `make views` (rewrite the committed views from build/),
`make ssn` (simultaneous switching noise: banks of 8 and 16 abutted output
slices, R+C-extracted, through a bond-wire package, every corner;
reports/ssn.md, plots build/ssn/; the sign-off runs its reduced set,
`python -m umbrellapad.ssn --reduced`).

## Characterization (`make char`, `umbrellapad/char/`)

One ngspice session per corner, each cell in a circuit of its own.  A worker
process holds one ngspice instance (the shared library, driven through ctypes:
`char/ngspice.py`) for one corner; for each cell it loads the cell's bench
circuit (the corner's models, the cell's R+C-extracted netlist, sources and
loads), runs every vector, measures in numpy (`char/measure.py`) and unloads
it, so a cell's numbers depend on that cell, its vectors and its corner only
(tests/test_char.py characterizes a cell alone and after another cell:
identical results, and the cell's Liberty text equals the committed library's,
which was characterized with every other cell).
Corners run side by side, the slowest first, one per core.  Progress lines
name the corner, the cell, k of N and the elapsed time; costs are CPU seconds
per (cell, corner) in `build/char/<corner>/<cell>.cost.json`, and per vector
(CPU, the simulator's time points, the windows tried, and the circuit's parse)
in `<cell>.vcost.json` (`python -m umbrellapad.speed` writes reports/speed.md:
cost per (cell, corner) for each family, where a timing bench's time goes per
vector group and per time point, and the engine against the former design on
the same cells).  Each cell's circuit carries its model lines, so the session
parses them once per cell (0.25 s for the core fets, 0.5 s for the 3.3 V set:
the `parse` column of reports/speed.md); ngspice keeps no model across
circuits, and one circuit for all cells is what coupled them before.
The subpackage: `char/results.py` (where the netlists and results lie),
`char/benches/` (registered through `benches/registry.py`), `char/engine.py`
(the sessions), the Liberty writers; no module imports another in a circle
(tests/test_imports.py, with a planted circle that must be caught).
Matrix solver: KLU (`.options klu` in every bench of our cells and the kit's
clock buffers): the same samples to the printed digits and the same time
points as ngspice's default Sparse 1.3, and 35-45 % less CPU per transient on
the x4 drivers' R+C netlists (the matrix factorization halves, measured on one
bench). The kit's gpiov2 stays on Sparse: with KLU its transient at the
typical corner did not finish in 18 minutes (Sparse: 20 s).

- Corners (`umbrellapad/corners.py`), named as the kit names its Liberty
  corners: tt_025C_1v80, tt_100C_1v80, ss_100C_1v60, ss_n40C_1v60,
  ff_n40C_1v95, ff_100C_1v95, sf_025C_1v80, fs_025C_1v80 (the first six are
  sky130_fd_sc_hd's).  A name the library does not have is an error naming
  the field.  Models: the kit's combined (continuous) library, only the files
  a bench needs (0.2 s to parse); the pad clamps add the combined resistor
  models and the kit's 05v5 diode models with their corner parameters (the
  combined library's own diode models stall ngspice's transient on the
  extracted diode clamp; the whole ngspice library section takes ~35 s).
- Step control: ngspice's truncation-error control (gear, reltol 1e-5;
  trtol 3 for the pad drivers, 1 for the receivers, `char/grids.py`), the
  step capped only at a window's 1/25.  tests/test_char.py re-runs the
  lightest and heaviest vectors of a driver and a receiver at the typical
  and the slow corner with the step capped at a tenth of the step the run
  took on its output edge: delays within 1 %, transitions and peaks within 2 %.
- Leakage (DC currents: the drivers' and receivers' supply leakage, the
  clamps' PAD and rail leakage, the receivers' PAD current): an operating
  point with ngspice's gmin and abstol at 1e-18 (`ngspice.Session.op_leakage`;
  the defaults restored after it). At the defaults (1e-12 S across every
  junction, 1e-12 A) a reverse-biased diode clamp "leaked" gmin x VDD
  (1.8e-12 A at 1.8 V, its own current being 1.7e-14 A at tt), and the drivers'
  and the rail clamp's leakage read 1.5-5 % high.
- Windows: each vector's window is estimated from the last one of the cell;
  a vector is accepted only when the output is within 1 % of VDD of its rail
  before the edge and at the end of each half, otherwise the window doubles
  (up to six times), then it is an error.  A measure that fails (no
  crossing), a NaN, an output that does not settle: an error naming cell,
  corner, vector and quantity, never a number.
- Simulation netlist: the extraction's resistors below 0.5 ohm (contact and
  via meshes) are merged (`flow.merge_small_r`; `<cell>_rc_full.spice` keeps
  them): delays move by < 0.5 %, transitions and peaks by < 1 % (tested),
  each transient costs about half the CPU.
- Benches (`char/benches/`): timing (the proof's 10/100/1000-inverter loads
  and the Liberty grid: pad drivers 3 input transitions 0.05-1.5 ns x 7 loads
  5 fF-25 pF; receivers and the series stage 4 transitions 0.05-4 ns x 6 loads
  1 fF-0.3 pF), tri-state (function, Z, shoot-through; OE arcs), receiver
  (thresholds, hysteresis, pulls), rail clamp, pad clamps (leakage, DC clamp,
  ramps, PAD capacitance; the series stage's resistance at the kit's low /
  typical / high resistor sets).
- Liberty (`char/liberty.py`): `lib/umbrellapad__<corner>.lib`, every 1.8 V
  slice and pad cell; the tri-state disable arc is a property of the driver
  (PAD held at VDD/2 by a source; OE 50 % to the driver's PAD current at 10 %
  of its enabled value; its transition the current's 90-10 % fall), indexed
  by the OE transition; pad cells are composed from their parts
  (`char/ioliberty.py`), but for those characterized on their own R+C
  netlists (below).  Every table is checked (`char/sanity.py`): finite,
  delays and transitions positive and non-decreasing in load, internal power
  over a cycle (rise + fall at each point) >= 0 (one edge alone may be
  negative: an input pad's clamp diode to VDD gives its charge back to VDD as
  PAD rises and draws it as PAD falls), max_capacitance / max_transition
  consistent with the tables.
- Charges that do not depend on the window (`benches/timing.py`,
  `benches/hv.py`): an input pin's charge over an edge's window less the
  input's DC current at each instant's input voltage (a DC sweep of the input
  in the same session, up for the rising edge and down for the falling one,
  integrated along the input's waveform), and a supply's charge less the
  static current of the state the edge ends in (the leakage operating point)
  times the window. The Liberty's input capacitance (the larger edge's charge
  at the grid's middle transition and lightest load, / the swing) and internal
  power come from these, so a receiver's always-on pull (11-14 uA) no longer
  counts: umb_rx_pu's PAD capacitance 65.9 -> 7.0 fF, umb_rx_pd's 80.1 ->
  8.2 fF, umb_rx_pu's fall_power at 0.05 ns / 1 fF 0.111 -> 0.033 pJ (its
  leakage_power keeps the pull's power, once). The window's own totals stay
  as `qin_raw_*` / `qdd_raw_*`. Both benches integrate each supply's and the
  input's current with charge meters (a current-controlled source into a
  capacitor that the simulator integrates; a trapezoid over the samples was
  0.2 % of the supply's charge off at 10 pF, up to 30 % of the internal
  energy there). A tri-state slice's enable pin is held by a source of its
  own (the charge it takes or gives back while A switches belongs to its
  driver, not to the cell's VDD).
- Pad clamps (`benches/clamp.py pad_charges`): PAD's small-signal capacitance
  (a 10 mV step at VDD/2) and large-signal charges (PAD stepped 0 -> VDD -> 0
  in 50 ps, 5 ns per edge: the charge into PAD and the charge drawn from the
  clamp's supply on each edge), with reltol 1e-5 and the step capped at 1 ps
  on the edges (at the pad benches' default tolerance the step read 27 % low);
  the leakage is read through 1 kohm (a 1e-14 A leakage across the former
  1 mohm dropped below what a node near VDD resolves in double precision, and
  the diode clamp's leakage at PAD = VDD read 0).
- Pad cells: an output pad's tables are its driver's at the load C + C_x
  (C_x: its clamps' large-signal C(PAD) and the wiring the pad cell adds); its
  internal power the driver's at C + C_x plus what the additions draw from
  the supplies on each edge (`ioliberty.pad_energy`: a clamp's capacitance to
  VSS is charged from VDD through the driver as PAD rises, one to VDD draws
  its charge as PAD falls; the wiring's capacitance to a supply likewise; the
  rest of the wiring is charged as PAD rises). An input pad's PAD capacitance
  adds its clamps' and wiring's, its power their exchange with the supplies.
  Characterized on their own R+C netlists instead (`iocells.char_names`):
  the four 1.8 V input pads (clamps, series stage and receiver: composing the
  series stage's arc with the receiver's was up to 57 % off on fast PAD
  edges) and the 3.3 V tri-state pad. That pad was put there because its own
  netlist's output stage looked stronger than its slice's (fall transition
  13-21 % faster); the cause was the extraction, not the composition: its
  VSSIO entered the netlist at the output devices' sources (see "The R+C
  extraction": a supply enters at its straps now), and it is now slower than
  its slice, as every output pad is (stage "pad cells vs slices").

## The corner slice

`umb_corner` (15 x 15 um, `CLASS ENDCAP TOPLEFT`, no devices) is drawn as
OpenROAD's `place_corners` puts it at the south-west die corner: its met3 VDD
and VSS straps are L-shapes whose arms sit where the rows' slices (turned to
face the core) put their straps, so `connect_by_abutment` closes one VDD and one
VSS ring around the die.

## Pad cells: bond pad, placeable I/O, supply pads (`umbrellapad/iocells.py`)

The slices are parts; what a chip places is one **I/O cell per pad**, built
hierarchically (Magic `use`) from three slices and the bond pad. Geometry:
`templates/pad.toml` (cell 60 x 78 um, the bond pad, the receiver link);
rules: `rules/sky130A.toml` (via3, met4, via4, met5 and `pad.2`, each confirmed
by the kit's KLayout deck). Each cell folder holds `io.toml` (its parts, left to
right, and which part pins form which net) and a hand-written CDL composed of
the parts' hand CDLs.

| cell | parts (left to right) | pins |
|---|---|---|
| `umb_bondpad` | met5 plate 56 x 57.8 um with a 50 x 50 um passivation opening (the kit's `pad` layer, 76/20); below the opening a via stack: met2 plate + via2 array, met3 + via3 array, met4 + a via4 row, met5 | PAD (met5) |
| `umb_io_drv_{sym,sf,sr}_x{1,2,4}` | `umb_clamp_ggn`, the driver, `umb_clamp_dio` | A (core), PAD (met5) |
| `umb_io_drv_tsf_x1` | `umb_clamp_ggn`, `umb_drv_tsf_x1`, `umb_clamp_dio` | A, OE (core), PAD |
| `umb_io_rx`, `_rx_st`, `_rx_pu`, `_rx_pd` | `umb_clamp_dio`, `umb_sres`, the receiver | PAD, Y (core) |
| `umb_io_vdd`, `umb_io_vss` | `umb_clamp_rc`, `umb_vdd` / `umb_vss`, `umb_spacer_20` | VDD, VSS (the bond pad is VDD / VSS) |
| `umb_io_fill_1/2/5/10/20` | `umb_spacer_<w>` under an empty pad region | VDD, VSS |
| `umb_io_corner` | 78 x 78 um, met3 straps turning the corner | VDD, VSS |

The slices sit at y = 0-15 um as they always did (core side at y = 0, the same
met3 straps), the bond pad 0.5 um above them; the pad-side pins of the parts on
the pad net rise on met2 stubs into the bond pad's met2 plate, so the driver and
both clamps share one pad and the cell has **one PAD pin, on met5**, over the
opening. In an input I/O the series stage's PADI (a core-side column) reaches the
receiver's pad-side column over a met3 link between the straps. A supply pad
carries the RC rail clamp: placing the pad places the clamp.

The bond pad is built into the I/O cell rather than placed beside it as a
`CLASS COVER BUMP` cell (`umb_bondpad`'s own LEF is that, for anyone who wants
it). The kit's `sky130_ef_io` cells keep the bond pad separate and place it
with `place_bondpad`: their I/O cells are 80 um wide and
about 200 um deep with their own met5 supply bands, one I/O cell serves wire
bond, probe or bump pads of several sizes and pitches, and the pad is a
packaging choice. Here a slice is 20 x 15 um, so the bond pad is most of the
cell and the I/O exists only to serve it: the pitch (60 um) is set by the pad,
the via stack must land where the parts' pins are, and a separate cell would
only add an offset a user must get right (a missing `place_bondpad` gives a
chip that passes DRC and LVS but cannot be bonded). No ESD rating is claimed.

Every LEF names a **SITE** of `CLASS PAD` (`lib/umbrellapad_sites.lef`):
`UMB_SLICE` (1 x 15 um) and `UMB_SLICE_CORNER` for the slices, `UMB_IO` (1 x 78 um)
and `UMB_IO_CORNER` for the pad cells, so `make_io_sites` needs no
`make_fake_io_site`. The slices' geometry does not depend on the site (their
widths are whole micrometres).

`make` also writes the library views to `build/lib/`: `umbrellapad.lef` (the
sites, then every cell), `umbrellapad.cdl` (every hand CDL), `umbrellapad.v`
(every model; a signal pad cell's model is its logic part's function with
the specify delays of the pad cell's own Liberty entry, a supply pad's
structural over its parts),
`umbrellapad_sites.lef` and `umbrellapad.tcl`. Every `build/cells/<cell>/` holds
one GDS, `<cell>.gds`, written by Magic (a pad cell's holds its whole tree): the
generator's own streams (`<cell>_gen.gds`, `<cell>_hint.gds`, with the same top
cell) are deleted once Magic has read them, and the pad cells' R+C extraction
keeps no copy, so a recursive glob of `build/cells` finds each cell once
(`tests/test_iocells.py`). A module without a signal port (the supply pads, the
rail clamps, supply slices, spacers, fillers, corners) is marked `(* keep *)` in
the Verilog: Yosys keeps every instance of such a module, so a supply pad
instantiated with no attribute survives synthesis (`tests/test_ring.py`
`SupplyPadsKept`, and `make ring`: `ring/top.v` and `ring/top_hv.v` carry no
attribute).

What a Liberty of a pad cell needs that no simulation gives (area, pins and
directions, pg pins, the one `is_pad` pin, function, three_state, the parts) is
`ioviews.liberty_data(cell)`; the timing, power and C(PAD) come from the parts'
characterization (`char/ioliberty.py`, the Liberty in `lib/`).

Datasheets (`make datasheet`, `cells/<cell>/<cell>_datasheet.md`): an output
I/O and each 1.8 V driver slice carry, at every Liberty corner, VOH at IOH and
VOL at IOL (2, 4, 8 mA), the current at the LVCMOS 1.8 V levels, C(PAD) (the
DC output bench `char/benches/dcout.py`), delays and the maximum toggle rate into
5 and 25 pF. The toggle rate is f max = 0.8 / (2 x max(tr, tf)), tr / tf the
10-90 % transitions at 0.3 ns input taken from the Liberty grid (interpolated
linearly in load; 25 pF is a grid load), not measured by a toggling simulation;
the datasheet says so. Ratings: the operating range is the Liberty corners'
(supplies, -40 to 100 C); the absolute maximum ratings are only what the kit
states, read from its files by `umbrellapad/kitlimits.py` and named per row: the
device classes of the kit's KLayout LVS deck (`libs.tech/klayout/lvs/sky130.lvs`:
"1.8V", "5V gate 10.5V drain", "5V" / "11V" diodes), the diodes' model
breakdown (bv), the highest supply and the pin limits (Liberty vimin / vimax,
vomin / vomax: -0.05 to 1.05 x the supply) of the kit's own cells of the same
devices (sky130_fd_sc_hd, sky130_fd_io gpiov2). The kit states no absolute
maximum supply and no safe-operating-area limit for our devices (its model SOA
limits cover only its 20 V fets), and the datasheets say so. No ESD rating is
claimed. `tests/test_datasheet.py` (about 9 s) regenerates every datasheet from
build/ and build/char and compares it with the committed one (a stale table, or
a characterization that changed under it, fails), checks the DC output bench at
every corner (`dcout.check`, with damaged results), re-simulates it at two
corners, and finds every rating's number in the kit file it names.

Checks (`umbrellapad/iocheck.py`, part of `make check`, about 25 s): one layout
holds every pad cell alone and a strip of abutted pad cells ordered so that every
kind (output, input, supply, filler) abuts every kind on both sides; Magic
drc(full), the kit's KLayout deck (feol, beol, offgrid), and netgen LVS of every
cell and of the strip against the hand CDLs (a pad cell's hand CDL instantiates
its slices by position: a slice's port order is checked by the slice's LVS).
Damaged copies
(`umbrellapad/iodamage.py`) must be caught: a clamp's stub cut (LVS), openings
0.5 um apart (KLayout `pad.2`), the LEF PAD moved off met5, and five damaged
rings (ring check).

## 3.3 V pad cells (`umb_io_hv_*`, `templates/pad_hv.toml`)

Every 3.3 V slice that is not a clamp has a pad cell, derived from the slice list
by the composition rule of `templates/pad_hv.toml` (`iocells.hv_specs`), so a
3.3 V slice added to the library gets its pad cell with no other source: a driver,
tri-state driver or receiver `umb_hv_<x>` gives the I/O cell `umb_io_hv_<x>` (the
slice and the template's `[compose] pad_clamps`, centred, the widest 3.3 V
spacers either side; every part's PAD on the bond pad, the slice's core-side pins
the cell's pins); a supply slice gives a supply pad (its net on the bond pad, with
the `[compose.rail_clamps]` of that net); a spacer `umb_hv_spacer_<w>` a pad-height
filler `umb_io_hv_fill_<w>`; the template the corner `umb_io_hv_corner` (96.5 um
square, the seven straps turning the corner as L-shapes). The cells are 60 x 96.5
um (two 3.3 V slice widths, the 33.5 um slices, 0.5 um, the library's one bond pad
cell `umb_bondpad` at y = 34, 1.5 um to the die edge); the bond pad's plates
must equal `templates/pad.toml`'s (checked). LEF SITE `UMB_HV_IO` (1 um: the
narrowest 3.3 V spacer, so `place_io_fill` closes every gap) and
`UMB_HV_IO_CORNER`; CLASS PAD OUTPUT / INPUT / POWER / SPACER, ENDCAP TOPLEFT, the
bond pad a COVER cell as for the 1.8 V cells; pins PAD (met5, over the opening),
the core-side pins (met2) and the supplies VCCD, VDDIO, VSSD, VSSIO (met3 straps,
ABUTMENT). A 3.3 V pad cell's CDL is written by the build from its composition
(`build/cells/<cell>/<cell>.cdl`: one instance per part over the parts' hand
CDLs, `iocells.cdl_path`), not from the layout; LVS checks the layout's wiring
against it.

| cell | parts | pins |
|---|---|---|
| `umb_io_hv_drv_sym_x1`, `_sf_x1`, `_sr_x1` | `umb_hv_clamp_dio`, the driver | A (core), PAD |
| `umb_io_hv_rx`, `_rx_st`, `_rx_pu`, `_rx_pd` | `umb_hv_clamp_dio`, the receiver | PAD, Y (core) |
| `umb_io_hv_vddio` | `umb_hv_vddio`, `umb_hv_clamp_rc` (the RC rail clamp) | VDDIO on the bond pad |
| `umb_io_hv_vssio`, `_vccd`, `_vssd` | 3 x `umb_hv_spacer_5`, the supply slice, 3 x `umb_hv_spacer_5` | its net on the bond pad |
| `umb_io_hv_fill_<w>` (1, 2, 5, 10, 20) | `umb_hv_spacer_<w>` | supplies |
| `umb_io_hv_corner` | (straps only) | supplies |

Clamps (`[compose]`): every 3.3 V signal pad carries the dual-diode pad clamp
`umb_hv_clamp_dio` left of its slice (a receiver's PAD pin lies at its left edge,
under the bond pad only with a part beside it); the slice (30 um) and one clamp
(30 um) fill the 60 um cell. One clamp, and the diode, for what the clamp benches
measure (`char/benches/clamp.py` on the R+C-extracted clamps, reports/clamp.md, every
3.3 V corner):

| at the 3.3 V corners | `umb_hv_clamp_dio` | `umb_hv_clamp_ggn` |
|---|---|---|
| DC current into PAD at VDDIO + 1 V | 0.18-1.70 mA (into VDDIO) | 0.06-0.97 nA: none |
| DC current at PAD = -1 V | -1.35 ... -1.91 mA | -1.71 ... -2.42 mA |
| fast step to VDDIO + 1.5 V through 50 ohm: PAD max / current in | 4.27-4.93 V / 3.4-4.6 mA | the source's own 4.5-5.1 V / 0.12-0.15 mA |
| fast step to -1.5 V: PAD min / current out | -1.32 ... -1.34 V / 3.3-3.8 mA | -1.27 ... -1.30 V / 4.1-4.8 mA |
| leakage at PAD = VDDIO | 0.004-0.014 nA | 0.04-0.72 nA |
| C(PAD) | 53-68 fF | 20-24 fF |

The diode clamp conducts for either polarity beyond a rail (above VDDIO into the
VDDIO pad's rail clamp); the grounded-gate nfet conducts only below VSSIO in the kit's
models (its drain-body diode: the models have no snapback, so above VDDIO it only leaks),
where the diode does nearly as much. Below VSSIO the nfet would add 1.7-2.4 mA at -1 V
to the diode's 1.3-1.9 mA, at the price of a third slice: 90 um, off the bond pad's
60 um pitch (the pad template's `[compose] pad_clamps` names one clamp; the sites and
the ring rows are 60 um cells). So `umb_hv_clamp_ggn` stays a slice of the library,
checked as every 3.3 V slice (DRC, the KLayout deck, LVS, R+C extraction, its clamp
bench at every 3.3 V corner, Liberty and datasheet), for a user who composes a wider pad
of their own; the pad cells carry the diode. The kit's gpiov2 has no separate pad
clamp either: its netlist protects the pad with the output driver's wide drains
and, on the input path, a series resistor (`res75only_small`) with two local
grounded-gate nfets (`esd_nfet_g5v0d10v5` 5.4/0.6 um, `gpio_ovtv2_buf_localesd`).
The VDDIO supply pad carries the RC rail clamp `umb_hv_clamp_rc`. No ESD rating is
claimed.

Views: Liberty in `lib/umbrellapad_hv__<corner>.lib` at every 3.3 V corner
(`char/liberty_hv.py`): a driver's A -> PAD is the slice's table at each load C +
C_x, C_x what the pad cell adds on PAD, composed as the 1.8 V pad cells' (`char/ioliberty.py`):
the pad clamp's C(PAD) (its bench, small-signal at VDDIO / 2: 53-68 fF over the
3.3 V corners) plus the wiring (the pad cell's R+C-extracted PAD net less its
parts': 45 fF, nearly all the bond pad), so C_x = 99-113 fF; internal energy
likewise; a receiver's PAD capacitance grows by the same C_x, its tables are the
slice's; the VDDIO leakage in each input state adds the pad clamp's PAD current
at that rail; the VDDIO supply pad's leakage is its rail clamp's (0.05-0.82 nA
from VDDIO); the other supply pads, fillers and corner have no devices. `tests/test_iocells.py` re-simulates A -> PAD
of `umb_io_hv_drv_sym_x1` on the pad cell's own R+C netlist, its clamp diodes
included (the slice's bench: `benches.hv.slice_of`, with the kit's 11 V diode
models) at two grid points within 10 % of the table (measured -1.3 ... +1.5 %). Verilog
(the slice's function with the pad cell's own delays, four supply pins), LEF and datasheet
(`cells/umb_io_hv_*/`, `make datasheet`: delays, edges and toggle rate at 5 and
25 pF per 3.3 V corner, the receiver's PAD capacitance and thresholds, ratings;
VOH / VOL at load current are not characterized for the 3.3 V drivers).

Checks (`iocheck`): every 3.3 V pad cell alone and a second strip (`io_strip_hv`,
every kind abutting every kind) in the same catalog, Magic DRC, the KLayout deck,
LVS, R+C extraction. Magic extracts before its DRC there (Magic 8.3.629
extracts no thick-oxide nfet after a `drc(full)` check in the same session).

## The ring recipe and the ring check

`lib/umbrellapad.tcl` is the pad-ring recipe for OpenROAD as Tcl procs, with no
number of the library in it: `umb_io_family lv|hv` (which pad cells: the 1.8 V
`umb_io_*` on sites UMB_IO, or the 3.3 V `umb_io_hv_*` on UMB_HV_IO; default
lv), `umb_io_sites` (I/O rows on the family's sites, turned R180 so every cell
faces the core; OpenROAD's default rotation puts every core side on the die
edge), `umb_io_place ROW INSTS` (pads evenly along a row), `umb_io_ring`
(corners, the family's fillers found in the LEFs, `connect_by_abutment`, and an
error unless the straps make one ring net per supply pin of the corner, each
holding every ring cell), `umb_io_join_rings VDD VSS` (or `{PIN NET ...}`: the
ring of each supply pin becomes a design net), `umb_io_terminals` (die pins on the
bond pads: every PAD, each supply pad's supply pin with a top-metal shape) and
`umb_io_strap_bands` (where each supply pin's straps lie, one band per strap,
read from the corner's LEF, for joining a core grid).

`python -m umbrellapad.ringcheck top.def [--lef ...]` (or `make ringcheck
DEF=top.def`) checks any ring of our cells from its DEF and the library LEF:
the met3 straps of each supply pin (VDD, VSS; VCCD, VDDIO, VSSD, VSSIO) merge
into closed loops around the core, one per strap the cells have of it (VSSIO
three, VCCD two), no strap of one supply touches another's, every ring cell
faces the core (row cells' core side away from the nearest die edge, corners
towards the die centre), and every PAD (and supply pad) is on met5 under a bond
pad with its net's one die pin on the opening. It exits 1 on a failure, naming
the instances.

## The demonstration ring (`make ring`)

`make ring` (`umbrellapad/ring.py`, `ring/ring.tcl`, `ring/core.v`, `ring/top.v`)
builds a 456 x 456 um block (about 60 s on 2 threads on this machine;
`build/ring/ring.json` records each step's time): an 8-bit counter with enable
and synchronous clear synthesized by Yosys + ABC onto sky130_fd_sc_hd; its
clock in through `umb_io_rx_st`, reset through `umb_io_rx_pu`, enable through
`umb_io_rx`, clear through `umb_io_rx_pd`; its outputs through one output I/O of
every kind and drive and the tri-state I/O; one `umb_io_vdd` and one
`umb_io_vss` (instances in `ring/top.v`, kept by synthesis); corners and
fillers; all placed by the recipe. Then tapcells, a met1/met4 grid whose
stripes reach the ring's met3 straps through via3 arrays, placement, global and
detailed routing. The DEF is merged with our cells' Magic GDS and the kit's
std-cell GDS by KLayout; Magic DRC, the kit's KLayout deck and netgen LVS
(extracted layout against OpenROAD's routed netlist over the kit's cell SPICE
and the library CDL) run on the merged GDS. The ring check passes `ring.def`
and rejects `misrotated.def`, the same pad ring built with `make_io_sites` at
its default rotation. OpenSTA (`umbrellapad/ringsta.py`) times every pad at
every Liberty corner in `lib/`, the I/O cells leaf cells of our Liberty (composed
from their parts, `char/ioliberty.py`): each output I/O from its flop to the pad
port (1 pF, 1 ns external delay), each input I/O from its pad port into the core
(the clock propagated through the Schmitt receiver). An input I/O's PAD -> Y arc
is the series stage's PAD -> PADI arc (`umb_sres` has its own Liberty arcs,
timed alone by `tests/test_views.py`, PAD -> umb_sres -> umb_rx) followed by the
receiver's, so the whole input path from the pad port is timed.

Slices abutted outside Magic need their implants to reach the side edges:
Magic regrows nsdm/psdm from the taps (0.055 um short of each edge), so the
generator adds the missing edge strips as Magic mask hints
(`slices.edge_hints`), which Magic keeps in the `.mag` and writes to the GDS.

## The mixed ring (`make ring-hv`)

`make ring-hv` (`python -m umbrellapad.ring --hv`, `ring/top_hv.v`, the same
`ring/ring.tcl` with `family hv`, build/ring_hv/) puts the demonstration ring's
1.8 V core (the 8-bit counter on sky130_fd_sc_hd, powered from VCCD / VSSD) in a
ring of 3.3 V pad cells: ten output pads (one of every 3.3 V driver kind and
drive, sym / sf / sr x1 / x2 / x4, and the 3.3 V tri-state pad, which sends q[1]
out while the core's q[0] drives its OE; each with its 1.8 -> 3.3 V level
shifter), four inputs through the four level-shifting
receivers (Schmitt for the clock, pull-up for the active-low reset, plain, pull-down),
every signal pad with its dual-diode pad clamp, the four supply pads VDDIO (with
the RC rail clamp), VSSIO, VCCD, VSSD, corners and fillers, on a
543 x 543 um die (five 60 um cells per row between the 96.5 um corners; rows of
350 um, a whole number of the 1 um sites: 18 pads in 20 places, rows of 5, 5, 4, 4). The recipe with `umb_io_family hv`,
no workaround (no fake site, no `-allow_non_top_layer`): `connect_by_abutment`
makes four ring nets (VCCD, VDDIO, VSSD, VSSIO) of all 74 ring cells; the core's
met4 stripes reach the VCCD straps (both) and the VSSD strap of the south and
north rows through via3 arrays. Merged GDS as for `make ring`; the 3.3 V slices'
taps are VSSIO and the core's tap cells VSSD on the one p-substrate, so the
merge draws the kit's substrate-cut layer (areaid.substratecut 81/53, Magic's
isosub) over the core region, 5 um inside the pad rows: the core's substrate is
then a node of its own and the extraction holds VSSD and VSSIO apart, as the
netlist has them (the damaged copy without it must fail LVS: VSSIO and VSSD
become one net). Results on this machine (2 threads, 61.7 s on cores 0-1 with nothing beside it;
82.5 s at load 30, 211 s when the characterization ran beside it): Magic DRC 0, the
KLayout deck 0, LVS match (48 devices, 55 nets: hierarchical, the 15 pad cells with
devices -- every signal pad with its clamp, the VDDIO pad with its rail clamp -- and the 33
core cells), 0 detailed-route violations,
the ring check passes `ring.def` and rejects `misrotated.def` (loops, facing),
the copy without the substrate cut fails LVS, every supply one node of the
merged layout (below) and the VSSD pad cut from its strap caught, OpenSTA times 14 pads at each of
the five 3.3 V corners with the 3.3 V Liberty and the kit's sky130_fd_sc_hd
Liberty of the corner's core part (sf / fs with tt, said in the report), worst
slack 11.32 ns at a 20 ns clock (ss_100C_1v60_3v00, the sr_x4 pad; the tri-state
pad's OE arc 12.37 ns) (with the clamps' C(PAD) in the pad cells' Liberty).

The unit tests prove the whole mixed ring on every run: `tests/test_ring_hv.py` builds it
once (`ring.run(family="hv")` in `setUpClass`: synthesis, OpenROAD, the merged GDS,
Magic DRC and extraction, the KLayout deck, LVS, the supply-net check and its damaged
copy, the copy without the substrate cut, STA at the five 3.3 V corners) and reads
every assertion from that one `build/ring_hv/ring.json`: one ring net per supply holding
all 74 ring cells, the core's stripes on the VCCD and VSSD straps, the ring check and its
misrotated copy, DRC, LVS (and its device count), the substrate cut, the supply nets,
STA per pad and corner, and that `ring/top_hv.v` places every 3.3 V signal and supply
pad of the library, each signal pad with a pad clamp and the VDDIO pad with the rail
clamp. Measured on cores 0-1 alone: 62 s wall, 90 s CPU (`make ring-hv` is the same run).
It replaces the former pad-ring-only test (`ring.pad_ring`, 3-9 s, kept for a quick look);
`tests/test_ring.py` runs the 1.8 V ring as before plus its supply-net check (54 s wall,
73 s CPU). The unit-test stage runs the two ring modules side by side with the others, so
the mixed ring adds about 85 s of CPU, some 45 s of wall time on 2 cores.

### Labels on several nodes, and the supply-net check (`umbrellapad/ringnets.py`)

Magic's extraction of the mixed ring warns some 180 times that a label "is attached
to more than one unconnected node" (5 times in the 1.8 V ring). Every one names a
supply (`ring.label_pieces` reads them from the .ext files into ring.json: 48 cells,
174 label pieces), in three kinds, each by design:

- **A 3.3 V slice's two VCCD straps** (every 3.3 V slice but `umb_hv_vccd`, 24 cells, two
  nodes each): the core region's VCCD strap (6.5-8.5 um, over the core n-well band: the
  level shifter's core inverter) and the rx region's (15.3-17.3 um, over the rx n-well:
  the receivers' level-down stage) are not joined inside a 30 um slice; the VCCD supply
  slice's column joins them, and in the mixed ring the core's met4 stripes land on both.
  The three VSSIO straps of a slice meet in the substrate through their p+ bands, which
  Magic counts as one node, so they raise no warning there.
- **A pad cell's own labels on pieces that only its parts join** (the 20 signal pads,
  fillers and the corner: VSSIO on three straps, VCCD on two; the supply pads add their
  bond pad: VDDIO, VSSIO, VCCD, VSSD on met5 beside the straps; the 1.8 V ring's
  `umb_io_vdd` / `umb_io_vss`: VDD / VSS on the bond pad and the strap): Magic checks a
  cell's labels against that cell's own paint; the join through a subcell (the supply
  slice's column up into the bond pad's via stack, the parts' substrate taps) comes later.
- **The corner's L-straps**: two labels per L (one per arm), the same node named twice.

Magic declares the labels of one name in one cell as one port, so the extracted netlist
joins such pieces by name whether the layout joins them or not, and LVS is blind to an
open between them: the damaged copy that removes `umb_hv_vssd`'s via2 onto the VSSD
strap (its bond pad and column then stand apart from the ring's strap) still gives LVS
**match** (measured, recorded in ring.json `column_cut.lvs`). So the ring runs a check of
its own on the merged GDS (`python -m umbrellapad.ringnets GDS TOP [--hv]`, `ring.supply_nets`,
4 s): KLayout reads it flat and joins shapes only through the conductor stack (tap, poly
outside poly resistors, licon, li1, mcon, met1 ... via4, met5; not the n-well, not the
substrate, so every join is metal), then every label of a supply name at any level
(every slice's and pad cell's straps, the supply pads' bond pads, the die pins) and the
core's std-cell VPWR / VGND (as VCCD / VSSD; 1.8 V: VDD / VSS) must lie on one node per
supply, and no node may carry two supply names. The mixed ring: VCCD, VDDIO, VSSD, VSSIO one
node each (3123 labels); the 1.8 V ring: VDD, VSS one node each (2098 labels). Damaged:
the VSSD pad's (1.8 V: the VSS pad's) supply slice without its via2 onto the strap fails
it, naming VSSD on 2 nodes, the die pin's (3 labels) and the ring's (1118 labels), while
LVS passes. So every one of the warnings is a designed join that the flat layout
makes, and an open of that kind fails the ring.
`ring/top_hv.v` names its pad cells: a 3.3 V pad cell added to the library is in
the pad cells' checks at once, in the mixed ring when top_hv.v instantiates it.
