# boost_eq

`boost_eq` is a trimmed, programmable high-frequency boost equalizer hard macro on SKY130 for the
receive front end of a 40 Mb/s twisted-pair link. It is a fully differential gm-C biquad amplitude
equalizer with Q = 0.707 and its poles at 30 MHz. Its two real zeros sit at plus and minus
K_z times f0, set by a 4-bit boost code, so the boost at 20 MHz rises from about 3 dB at code 0 to
about 17 dB at code 15 while the poles stay put. Every transconductor is a triode-divider
pseudo-differential cell, gm = B Iz / (Vb1 - Vb0), with no uCox term. A 5-bit trim of Iz holds f0
at 30 MHz, and the production tester finds the trim code from the phase at 30 MHz.

## 1 Block diagram

```
            boost[3:0]                               trim[4:0]   iref
                |                                        |         |
             eq_dac --izg[4:0]--+                     eq_bias -----+
                                |             vb1 vb0 vcm vcp iz icm ibuf   --> vcm pin
 inp/inn --+--> eq_gmt (gm4) ---x--> n1 <--x-- G_2a <--+
           |                         |                 |
           |                   C1 to vss, eq_cmfb      |
           |                         |                 |
           |                         +--> G_1a ----> n2 <--x-- G_2b <-- n2
           |                                           |
           +---------------- C2 -----------------------+   eq_cmfb
                                                       |
                                        eq_buf (crossed) --> outp/outn --> slicer
```

A cross (x) marks an output whose difference signal is inverted. The core `eq_biquad` holds the four
transconductors, two CMFB loops and the MIM arrays, and is drawn in Magic. The macro adds the DAC,
the bias block and the
source-follower buffer.

The main values of the circuit are listed in the table below.

| Quantity | Value |
|---|---|
| gmax = B Iz / (Vb1 - Vb0) | about 625 uS at mid trim, B = 2, Vb1 - Vb0 = 0.28 V |
| Triode Vds of the dividers | about 0.13 V at tt (eq_gm cell bench) |
| C1 per side, n1 to vss | 22 MIM units of 10 x 10 um, 4.5 pF (206 fF a unit in the kit model at tt) |
| C2 per side, n2 to the input pin | 10 units, 2.1 pF |
| Trim | Iz = Iu (36 + t), t = 0 to 31 |
| Boost DAC | 16 - code of 16 slices active in eq_gmt |
| CMFB sensing | 600 kohm per side, res_high_po |
| CMFB correction | 12 lvt sources and 30 uA fixed sinks per side, so each output can source and sink |
| Common-mode cancellation | sinks at 1.1 of the leg currents, 0.9 in G_1a (eq_gms), so the n1-n2 common-mode loop has negative gain |
| Damping cell G_2b | 1.1 times the Iz of the loop cells, for Q near 0.707 with the servos' excess phase |

## 2 Results

The table below gives the first transistor cut at the typical corner (tt, 1.8 V, 27 C) on the
schematic netlists, from `signoff sim signoff/boost.toml BENCH --corner tt`. The figures over all
corners come from CI's `signoff run`, and the rows still missed are listed in `signoff/pending`.

The table below gives each row of the locked limits at tt and its worst value over the three
corners (tt 1.8 V 27 C; ss 1.62 V -40 C with resistors and capacitors high; ff 1.98 V 85 C with them
low). Every figure comes from `signoff run signoff/boost.toml` on the schematic netlists, and the
bench that made it is named in the last column. Rows still missed stand in `signoff/pending`.

| Row | Limit | tt | Worst of three corners | Bench |
|---|---|---|---|---|
| Boost at 20 MHz over DC, code 15, trimmed | >= 14 dB | 17.0 dB | 16.6 dB (ff) | trim |
| Boost at 20 MHz over DC, code 0, trimmed | <= 4 dB | 3.07 dB | 3.30 dB (ss) | trim |
| Smallest boost step between codes | >= 0.01 dB | 0.153 dB | 0.144 dB (ff) | trim |
| K_z at code 15 | <= 0.3 | 0.259 | 0.259 (tt) | dac |
| f0 after trim, at the trim point | +-3 % | +0.55 % | -0.69 % (ss), not measured at ff (pending) | trim |
| f0 with the trim code held, supply and temperature | +-8 % | -3.6 to +3.1 % | latched at ff, -40 C (pending) | trim |
| f0 before trim, mid code (reported) | none | +0.55 % | -17.2 % (ss) | trim |
| Q at the trim point (stretch 0.65 to 0.77) | none | 0.84 | 0.81 to 0.84 (tt and ss) | trim |
| Input-referred noise at 10 MHz, code 0 | <= 70 nV/rtHz | 52.5 | 60.1 (ss) | noise |
| THD, 200 mVpp, 5 MHz, code 0 | <= -40 dBc | -70.0 dBc | -65.0 dBc (ss) | thd |
| Output offset, 3 sigma of 30 samples | +-30 mV | -284 to +259 mV (one sample at -489 mV) | | offset |
| Supply current | <= 5 mA | 3.84 mA | | startup |
| CMFB phase margin | >= 55 deg | 67.6 deg | 60.9 deg (ff) | cmfb |
| Servo phase margin of eq_gm and of one eq_gmt slice | >= 55 deg | 67.1 deg | 64.4 deg (ff) | gmloop |
| Settling after the supply ramp and live code steps | <= 10 us | 4.57 us | 4.92 us (ss) | startup |
| Eye opening, PRBS7 through 100 m of CAT5 | >= 60 % | 76.9 % (code 13) | 74.2 % (ss, code 12) | eye |
| Slicer decisions against the pattern, 3 sigma offsets applied | 0 | 7 errors | 27 errors (ss) | eye |

## 3 Set-up and use

On a fresh machine of this kind (SKY130 in `$PDK_ROOT`, ngspice, xschem and `signoff` installed),
the main job runs the tester trim and the eye through 100 m of CAT5 at typical and prints the eye
opening (`eye_open_pct`):

    make eye

The tests (pytest on the product scripts, then `signoff run` whole on every configuration in
`signoff/`) run with:

    make test

`make layout` draws the core and its leaf cells from `layout/` into `build/layout`, and `make pex`
extracts the core with Magic into `build/pex/eq_biquad.spice`, the netlist that every bench
simulates. Magic writes a device for every finger, which made the benches several times slower, so
the extraction merges parallel fingers into one instance and leaves out capacitors under 0.5 fF
(6 % of the capacitance of eq_gmt, the largest share of any cell). Both steps run as part of
`make test`.

`make test` needs no other set-up. It builds its own venv in `build/venv` with pytest and NumPy
from PyPI, unless `PYTHON` names an interpreter that already has them. `make pytest` runs the
pytest part alone. `.ci/run` installs make, patch, rsync and the venv module when
they are missing and then calls `make test`.

The CAT5 ladders in `benches/` are generated. `make ladders` fits them afresh into `build/ladders/`,
from where they are copied to `benches/`, and a test fails when a committed ladder no longer
matches a fresh fit within 0.01 dB of gain and 0.1 ohm of output impedance.

## 4 Tools

The project needs the sign-off command `signoff`, which runs the benches of `signoff/boost.toml`
at the typical, slow and fast corners and holds each figure to the locked limits, and checks the
drawn core of `signoff/core.toml` in DRC, LVS and its own bench. Its last line is the verdict, and
only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed is
on the pending list. Besides `signoff`, the build calls xschem (leaf netlists), Magic (layout and
extraction), ngspice 45 and Python 3 with NumPy. `make figures` draws the layout picture with
KLayout's Python module (`$PYTHON_EXE`).

## 5 Layout of the repository

The folders are listed in the table below.

| Folder | Content |
|---|---|
| `xschem/` | leaf schematics and symbols: eq_gm, eq_gms, eq_gmt, eq_dac, eq_cmfb, eq_caps, eq_bias, eq_buf |
| `spice/` | hand-written levels: eq_biquad (core), boost_eq (macro) |
| `layout/` | Magic Tcl, one script a drawn block (eq_gm, eq_gms, eq_gmt, eq_cmfb, eq_caps, eq_biquad), and the extraction script |
| `benches/` | ngspice decks, command benches, the StrongARM slicer and the generated CAT5 ladders |
| `eqtools/` | product scripts: trim tester, eye measurement, CAT5 ladder generator |
| `tests/` | pytest of the product scripts, with `cases/` and `faults/` |
| `signoff/` | sign-off configurations (macro and drawn core), locked limits and the pending list |
| `doc/` | design review table, failure notes, attempt records, recorded runs and figures |
