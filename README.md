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

The figures below come from `signoff run` on the extracted core: the core `eq_biquad` is
simulated on its Magic extraction (`build/pex/eq_biquad.spice`), and the DAC, the bias block and
the buffer are schematics. signoff's own table marks these figures "on the schematic"; its run
summary lists only the DAC, the bias block and the buffer as schematics, and the offset of failure
note 22 arose only in the extraction. The run is the CI run on a clean clone of commit 3bfc244 (22 December 2026, 8 cores), which took 47.8 minutes in all.
The corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high) and ff
(1.98 V, 85 C, low). Every row that is not met stands in `signoff/pending` with its reason.

| Row | Limit | tt | Worst of three corners | Status |
|---|---|---|---|---|
| Boost at 20 MHz over DC, code 15, trimmed | at least 14 dB | - | - | no figure at tt and ff (see the list below) |
| Boost at 20 MHz over DC, code 0, trimmed | at most 4 dB | - | - | no figure at tt and ff (see the list below) |
| Smallest rise of boost at 20 MHz from one code to the next | at least 0.01 dB | - | - | no figure at tt and ff (see the list below) |
| K_z at code 15, square root of gm4 over gm_max | at most 0.3  | 0.3246 | 0.33225  (ff) | missed on the schematic |
| K_z at code 0, near 1 | at least 0.9, at most 1.1  | 1.288 | 1.3194  (ff) | missed on the schematic (stretch) |
| f0 error after trim, at the trim point | at least -3, at most 3 % | - | - | no figure at tt and ff (see the list below) |
| f0 error with the trim code held, across supply and temperature | at least -8, at most 8 % | - | - | no figure at tt and ff (see the list below) |
| f0 error before trim, at mid code, reported | no limit % |  | - | not measured (stretch) |
| f0 error after trim, at the trim point, fine | at least -1.5, at most 1.5 % | - | - | no figure at tt and ff (see the list below) (stretch) |
| Q of the poles at the trim point, 0.707 nominal | at least 0.65, at most 0.77  | - | - | no figure at tt and ff (see the list below) (stretch) |
| Input-referred noise at 10 MHz, code 0, differential | at most 70 nV/rtHz | - | - | no figure at tt and ff (see the list below) |
| THD at 200 mVpp differential and 5 MHz, code 0 | at most -40 dBc | - | - | no figure at tt and ff (see the list below) |
| Output offset, untrimmed, 3 sigma | at least -30, at most 30 mV |  | 21.946 mV (tt, 3sigma of 30 samples) | met on the schematic |
| Supply current at typical, 1.8 V, 27 C | at most 5 mA | 4.12 | 4.12 mA (tt) | met on the schematic |
| Phase margin of each common-mode feedback loop | at least 55 deg | 66.63 | 65.185 deg (ss) | met on the schematic |
| Phase margin of the transconductor's own servo loop | at least 55 deg | 71.64 | 59.408 deg (ff) | met on the schematic |
| Settling of every node after the supply ramp | at most 10 us | 4.477 | 4.6313 us (ss) | met on the schematic |
| Vertical eye opening, PRBS7 through 100 m of CAT5, at the code chosen for 100 m | at least 60 % | - | - | no figure at tt and ff (see the list below) |
| Vertical eye opening, PRBS7 through 100 m of CAT5, at the code chosen for 100 m | at least 60 % | - | - | no figure at tt and ff (see the list below) |
| Model against transistors, boost at 20 MHz, code 15 | at most 1 dB | - | - | not measured, the model is not built yet |
| Vertical eye opening at 150 m, best code, PRBS7, from the model | at least 60 % | - | - | not measured, the model is not built yet (stretch) |
| Slicer decisions that differ from the pattern, 3 sigma offsets applied, code chosen for 100 m | at most 0 bits | - | - | no figure at tt and ff (see the list below) |
| Settling after the supply ramp at ff, -40 C, both supply ends | at most 10 us |  | 4.3783 us (ff temp=-40 vdd=1.62) | met on the schematic |
| Power-up in the application network at code 15, n1 and n2 within 10 mV of their final common mode and supply within 5 %, every sample | at most 100 us | 2.044 | 2.1597 us (tt sample 2) | met on the schematic |
| Common mode of n1 and n2 from vcm at the end of the power-up in the application network, every sample | at most 50 mV | 13.99 | 21.45 mV (tt sample 12) | met on the schematic |
| Phase of each common-mode return ratio at 1 Hz, trim 0 and 31, codes 0 and 15 | at least -45, at most 45 deg | -0.002815 | -0.0029089 deg (ss) | met on the schematic |
| Closed-loop common-mode step of n1 and n2, settling to 10 % of its peak or 1 mV | at most 1000 ns | 285.5 | 447.48 ns (ff) | met on the schematic |
| Output offset, untrimmed, 3 sigma, within the eye bench's allowance | at least -12, at most 12 mV |  | 21.946 mV (tt, 3sigma of 30 samples) | missed on the schematic |
| Input offset of the bench slicer behind eq_buf, 3 sigma, within the eye bench's allowance | at least -18, at most 18 mV |  | 17.943 mV (tt, 3sigma of 30 samples) | met on the schematic |
| Least drain voltage over saturation voltage of the buffer sinks, code 0, no cable, 400 mVpp NRZ | at least 0 mV |  | -118.55 mV (tt temp=-40 vdd=1.62) | missed on the schematic |
| Slicer decisions that differ from the pattern, code 0, no cable, 400 mVpp NRZ | at most 0 bits |  | 6 bits (tt temp=-40 vdd=1.62) | missed on the schematic |
| Peak swing of n2 per side over half of Vb1 - Vb0, code 0, no cable, 400 mVpp NRZ, reported | no limit  |  | 3.5364  (tt temp=-40 vdd=1.62) | measured on the schematic (stretch) |

The drawn core is clean in DRC (KLayout's deck and Magic's) and LVS, and its own configuration,
`signoff/core.toml`, passes with its row on the core alone (boost at code 15 over code 0, 12.1 to
17.2 dB over the corners) and its planted layout fault. The core measures 420.2 by 876.9 um
(0.368 mm2). The picture below is made by `make figures` from the built GDS
(doc/figures/layout_png.py).

![Layout of eq_biquad](doc/figures/eq_biquad_layout.png)

From the bottom up, the core holds G_1b (eq_gmt, 16 slices in one array with a dummy slice at each
end), the MIM array (C1 and C2 in common-centroid halves inside a ring of dummies), G_2a, G_1a, the
CMFB of n1, G_2b and the CMFB of n2, all on one vertical axis with every p half on the left.

The rows that stand unmet are the following.
- f0 and Q on the extracted core. f0 at mid trim is 21.5 MHz against 31.5 MHz on the schematics
  and Q is 1.06 against 0.73 (core bench at tt). The wiring of the servo and triode-drain nets
  inside the transconductors adds excess phase near f0, and the wiring on n1 and n2 adds to C1 and
  C2. The trim search therefore runs to its last code, and at tt and ff its tone does not settle
  within the search's window, so the trim, noise, thd and eye benches stop there with an error.
  Their rows have figures at ss only: boost at code 0 is 4.56 dB there (limit 4) and f0 after trim
  -22.7 %. Two layout attempts halved the worst wiring capacitances and moved f0 by 2 MHz; the
  next step is a circuit change (doc/attempts, f0_extracted_1 and _2).
- K_z at code 15 reads 0.30 to 0.33 on the extracted core (limit 0.3). The dac bench reads it from
  the gain at 1 kHz and 300 MHz, and the core's capacitance on n2, which lowers the gain at
  300 MHz, is the likely cause; no run has separated it yet. The planted DAC fault cannot be
  caught while the row is missed.
- The output offset within the eye bench's allowance: 3 sigma of 21.9 mV against 12 mV.
- The NRZ edge run at code 0: the buffer sinks leave saturation for a few ns (-116 to -119 mV of
  headroom) and the slicer makes 4 to 6 errors at 1.62 V and -40 C.
- The model of the macro and its agreement row, which are not built yet.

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
