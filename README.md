# boost_eq

`boost_eq` is a trimmed, programmable high-frequency boost equalizer hard macro on SKY130 for the
receive front end of a 40 Mb/s twisted-pair link. It is a fully differential gm-C biquad amplitude
equalizer with Q = 0.707 and its poles at 30 MHz. Its two real zeros sit at plus and minus
K_z times f0, set by a 4-bit boost code, so the boost at 20 MHz rises from about 2.5 dB at code 0
to about 15 dB at code 15 while the poles stay put (section 2). Every transconductor is a triode-divider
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
| Reference current | 20 uA into the iref pin, from the bench |
| gmax = B Iz / (Vb1 - Vb0) | about 750 uS at mid trim, B = 2, Vb1 - Vb0 = 0.28 V at 1.8 V |
| Supply feed of the gm string | 805 kohm of res_high_po (tt) from vdd into Vb1, so Vb1 - Vb0 rises 5.8 % from 1.62 to 1.98 V with the cells' gm |
| Triode Vds of the dividers | about 0.13 V at tt (eq_gm cell bench) |
| C1 per side, n1 to vss | 22 MIM units of 10 x 10 um, 4.5 pF (206 fF a unit in the kit model at tt) |
| C2 per side, n2 to the input pin | 10 units, 2.1 pF |
| Trim | Iz = Iu (36 + t), t = 0 to 31, Iu 1.5 reference units |
| Boost DAC | 16 - code of 16 slices active in eq_gmt |
| CMFB sensing | 600 kohm per side, res_high_po |
| CMFB correction | 12 lvt sources and 30 uA fixed sinks per side, so each output can source and sink |
| Common-mode cancellation | one unit device for the cancelling diode and sinks (0.42/0.4 um, cascodes 1.26/0.5 um lvt), ratio by count: residue +1/8 in G_2a (eq_gm) and G_2b (eq_gmb, units 0.84/0.25 um), -1/8 in G_1a (eq_gms), 0 in every slice of G_1b (eq_gmt), so the n1-n2 common-mode loop has negative gain at every corner |
| Common-mode damping | two of the 22 C1 units a side return to vss through about 3 kohm; C2 returns to the input pins through about 100 ohm |
| Damping cell G_2b | 1.1 times the Iz of the loop cells, for Q near 0.707 with the servos' excess phase; divider cascodes 1.4/0.3 um and PMOS output cascodes of L 0.35 um, for the margin of its servo, whose loop also runs through n2 |

## 2 Results

The figures below come from the CI run on a clean clone of commit 5fefa44 with an empty HOME
(24 December 2026, 8 cores), which took 23.6 minutes in all (`make test`: the build, layout,
extraction, pytest and `signoff run` on both configurations). The column "Netlist" names the
netlist of each row's bench. "Extracted" benches simulate the core `eq_biquad` on its Magic
extraction (`build/pex/eq_biquad.spice`) inside the macro, with the DAC, the bias block and the
buffer as schematics. "Schematic" benches (dac, gmloop, alpha, slicer) build what they need from
the leaf schematics, because they open a cell's loop in a copy of its netlist or drive cells
alone. signoff's own table marks every figure "on the schematic", also where the extraction
replaces the leaf cells. The corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and
capacitors high) and ff (1.98 V, 85 C, low), and rows across supply and temperature run each
corner at -40 and 85 C and 1.62 and 1.98 V with that corner's trim code held. f0 and Q are read
from a fit of the poles to the response of n2 (trim bench). Every row that is not met stands in
`signoff/pending` with its reason, and both configurations end in SIGNOFF OPEN.

| Row | Limit | tt | Worst | Netlist | Status |
|---|---|---|---|---|---|
| Boost at 20 MHz over DC, code 15, trimmed | at least 14 dB | 14.56 | 14.25 (ff) | extracted | met |
| Boost at 20 MHz over DC, code 15, trim code held, across supply and temperature | at least 14 dB | 14.31 | 13.89 (ff, -40 C, 1.98 V) | extracted | missed |
| Boost at 20 MHz over DC, code 0, trimmed | at most 4 dB | 2.42 | 2.53 (ff) | extracted | met |
| Smallest rise of boost at 20 MHz from one code to the next | at least 0.01 dB | 0.086 | 0.054 (ff) | extracted | met |
| K_z at code 15, square root of gm4 over gm_max | at most 0.3 | 0.252 | 0.254 (ff) | schematic | met |
| K_z at code 0, near 1 | 0.9 to 1.1 | 1.001 | 0.930 (ss) | schematic | met (stretch) |
| f0 error after trim, at the trim point, on the pole fit | -3 to 3 % | 24.5 | 28.4 (ff) | extracted | missed |
| f0 error with the trim code held, across supply and temperature | -8 to 8 % | 26.4 | 30.0 (ff, -40 C, 1.98 V) | extracted | missed |
| f0 error before trim, at mid code, reported | no limit | 24.5 | 4.5 (ss) to 51.7 (ff) | extracted | reported (stretch) |
| Q of the poles at the trim point, 0.707 nominal | 0.65 to 0.77 | 0.818 | 0.890 (ff) | extracted | missed (stretch) |
| Input-referred noise at 10 MHz, code 0, differential | at most 70 nV/rtHz | 45.7 | 49.7 (ff) | extracted | met |
| THD at 200 mVpp differential and 5 MHz, code 0 | at most -40 dBc | -58.0 | -45.9 (ss) | extracted | met |
| Output offset, untrimmed, 3 sigma of 30 samples | -30 to 30 mV | | -37.6 to +32.4 (tt) | extracted | missed |
| Supply current at typical, 1.8 V, 27 C | at most 5 mA | 4.78 | 4.78 (tt) | extracted | met |
| Phase margin of each common-mode feedback loop, trims 0 and 31 | at least 55 deg | 70.3 | 69.4 (ss) | extracted | met |
| Phase margin of the transconductor's own servo loop, every cell and slice group, trims 0 and 31 | at least 55 deg | 63.0 (G_2b, eq_gmb) | 60.8 (ff, G_1b group 3, eq_gmt; G_2b 61.9) | schematic | met |
| Settling of every node after the supply ramp, trims 0 and 31 | at most 10 us | 4.57 | 4.57 (tt) | extracted | met |
| Vertical eye opening, 100 m of CAT5, code chosen for 100 m | at least 60 % | 64.6 | 62.5 (ss) | extracted | met |
| Slicer decisions that differ from the pattern, 3 sigma offsets applied | 0 bits | 0 | 0 | extracted | met |
| Settling after the supply ramp at ff, -40 C, both supply ends | at most 10 us | | 4.51 | extracted | met |
| Power-up in the application network at code 15, 30 samples | at most 100 us | | 2.18 (tt) | extracted | met |
| Common mode of n1 and n2 from vcm after that power-up, 30 samples | at most 50 mV | | 21.0 (tt) | extracted | met |
| Phase of each common-mode return ratio at 1 Hz | -45 to 45 deg | | -0.003 | extracted | met |
| Closed-loop common-mode step of n1 and n2 | at most 1000 ns | | 423 (ff) | extracted | met |
| Output offset within the eye bench's allowance, 3 sigma | -12 to 12 mV | | -37.6 to +32.4 (tt) | extracted | missed |
| Input offset of the bench slicer, 3 sigma of 30 samples | -18 to 18 mV | | -11.7 to +12.7 (tt) | schematic | met |
| Buffer sinks' drain voltage over saturation, NRZ edge at code 0 | at least 0 mV | | 523 (ff, -40 C, 1.62 V) | extracted | met |
| Slicer decisions, NRZ edge at code 0 | 0 bits | | 0 | extracted | met |
| Common-mode residue of each cell against its design, trims 0 and 31 | -0.03 to 0.03 | | -0.012 (ss) | schematic | met |
| Pole of each cell's cancelling mirror | at least 300 MHz | 424 | 414 (ff) | schematic | met |
| Common-mode conductance of n1 and n2, both CMFB loops open, 1 kHz to 300 MHz | at least 0 uS | 9.6 | 8.0 (ff) | extracted | met |
| Common-mode capacitance of n1 and n2, both CMFB loops open, 10 to 100 MHz | at least 0 fF | 1344 | 792 (ff) | extracted | met |
| Room of each CMFB's OTA output to the nearer end of its range | at least 100 mV | 228 | 179 (ff) | extracted | met |
| Common mode of n1 and n2 from vcm at the end of every start-up segment | at most 20 mV | 1.1 | 2.6 (ff) | extracted | met |
| Settling after a 300 mV common-mode step at the source | at most 2 us | 0.25 | 0.35 (ff) | extracted | met |
| Tester's -90 deg point against the fitted pole | -1 to 1 % | -19.9 | -21.1 (ff) | extracted | missed |
| Model against transistors, boost at 20 MHz, code 15 | at most 1 dB | - | - | model | not built |

The drawn core is clean in DRC (KLayout's deck and Magic's) and LVS, and its own configuration,
`signoff/core.toml`, catches its planted layout fault. Its row on the core alone (boost at code 15
over code 0, the core biased by eq_bias and eq_dac and trimmed to f0 = 30 MHz) reads 12.14 dB at
tt, 12.89 dB at ss and 11.72 dB at ff (limit 10 dB); the configuration reports it open because
eq_bias and eq_dac, which the bench simulates, are not drawn yet. The core measures 420.2 by
886.2 um (0.372 mm2). The picture below is made by `make figures` from the built GDS
(doc/figures/layout_png.py).

![Layout of eq_biquad](doc/figures/eq_biquad_layout.png)

From the bottom up, the core holds G_1b (eq_gmt, 16 slices in one array with a dummy slice at each
end), the MIM array (C1 and C2 in common-centroid halves inside a ring of dummies), G_2a, G_1a, the
CMFB of n1, G_2b (eq_gmb) and the CMFB of n2, all on one vertical axis with every p half on the
left.

The rows that stand unmet are the following.
- f0 after trim and over supply and temperature, and the gap of the tester's point to the pole:
  the tester trims the -90 deg point of the pins-to-n2 response to 30 MHz, which lies 19 to 22 %
  below the fitted pole because of the cells' excess phase; three attempts to cancel that phase
  failed (doc/attempts, f0_gap_1 to _3).
- Boost at code 15 with the trim code held across supply and temperature, which fails at ff,
  -40 C, 1.98 V with 13.89 dB against 14 dB. A supply feed of the gm string holds gm over the
  supply; what is left is the cold drift of res_high_po on a trim point with little margin
  (attempts boost15_pvt_1 to _3). The boost DAC's outputs also leave saturation in the cold at
  1.62 V and trim 31, which raises boost there by up to 0.9 dB (failure note 41, pending).
- The output offset, -37.6 to +32.4 mV at 3 sigma against 30 mV, since the unit cancelling mirrors
  of the common-mode repair (failure note 36); degenerated mirrors are the candidate (attempts
  offset_5 and offset_6), and with it the eye bench's tighter allowance of 12 mV.
- The core's row in the core configuration, as above.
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
(6 % of the capacitance of eq_gmt, the largest share of any cell). It writes the junction areas
with `ext2spice -d` and shares each node's area and perimeter among its devices by width from
Magic's node records, and a test holds every extracted device's area per width to the range of
its drawing. Both steps run as part of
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
| `xschem/` | leaf schematics and symbols: eq_gm, eq_gms, eq_gmb, eq_gmt, eq_dac, eq_cmfb, eq_caps, eq_bias, eq_buf |
| `spice/` | hand-written levels: eq_biquad (core), boost_eq (macro) |
| `layout/` | Magic Tcl, one script a drawn block (eq_gm, eq_gms, eq_gmb, eq_gmt, eq_cmfb, eq_caps, eq_biquad), and the extraction script |
| `benches/` | ngspice decks, command benches, the StrongARM slicer and the generated CAT5 ladders |
| `eqtools/` | product scripts: trim tester, eye measurement, CAT5 ladder generator |
| `tests/` | pytest of the product scripts, with `cases/` and `faults/` |
| `signoff/` | sign-off configurations (macro and drawn core), locked limits and the pending list |
| `doc/` | design review table, failure notes, attempt records, recorded runs and figures |
