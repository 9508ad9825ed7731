* ---------------------------------------------------------------------------
* tb_env.spice   Supply, reference, codes, input network and slicer load
* ---------------------------------------------------------------------------
* Nodes for the deck around it: srcp, srcn (source side of the input network),
* inp, inn, outp, outn, vcm, iref, boost3..0, trim4..0 (macro pins) and clk
* (slicer clock). Parameters: code, trimcode.
.include slicer.spice

.param code     = 0
.param trimcode = 16
.param bit0 = 'floor(code/1)-2*floor(code/2)'
.param bit1 = 'floor(code/2)-2*floor(code/4)'
.param bit2 = 'floor(code/4)-2*floor(code/8)'
.param bit3 = 'floor(code/8)-2*floor(code/16)'
.param trm0 = 'floor(trimcode/1)-2*floor(trimcode/2)'
.param trm1 = 'floor(trimcode/2)-2*floor(trimcode/4)'
.param trm2 = 'floor(trimcode/4)-2*floor(trimcode/8)'
.param trm3 = 'floor(trimcode/8)-2*floor(trimcode/16)'
.param trm4 = 'floor(trimcode/16)-2*floor(trimcode/32)'

* supply with its bond and grid resistance, ramped by a deck through its pwl
vsupply vddsrc 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
rsupply vddsrc vdd 0.2
cdecap  vdd 0 100p

* reference current with a real output resistance
iiref   0 iref 20u
riref   iref 0 20meg

* static codes through the driver resistance of the receiver's registers
vb3 b3d 0 dc {vdd*bit3} pwl(0 {vdd*bit3} 1 {vdd*bit3})
vb2 b2d 0 dc {vdd*bit2} pwl(0 {vdd*bit2} 1 {vdd*bit2})
vb1 b1d 0 dc {vdd*bit1} pwl(0 {vdd*bit1} 1 {vdd*bit1})
vb0 b0d 0 dc {vdd*bit0} pwl(0 {vdd*bit0} 1 {vdd*bit0})
rb3 b3d boost3 1k
rb2 b2d boost2 1k
rb1 b1d boost1 1k
rb0 b0d boost0 1k
vt4 t4d 0 {vdd*trm4}
vt3 t3d 0 {vdd*trm3}
vt2 t2d 0 {vdd*trm2}
vt1 t1d 0 {vdd*trm1}
vt0 t0d 0 {vdd*trm0}
rt4 t4d trim4 1k
rt3 t3d trim3 1k
rt2 t2d trim2 1k
rt1 t1d trim1 1k
rt0 t0d trim0 1k

* AC coupling into the pins, biased from the vcm pin (20 us with the default rbias)
.param rbias = 200k
ccplp   srcp inp 100p
ccpln   srcn inn 100p
rbiasp  inp vcm {rbias}
rbiasn  inn vcm {rbias}

* slicer load, clocked by the deck, with an input offset for the eye bench
.param slicer_offset = 0
voffset slinp outp dc {slicer_offset}
xslicer vdd 0 slinp outn clk decp decn slicer
