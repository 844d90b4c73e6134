# CMLDRV

odslice CMLDRV: class A current-mode (CML) pad output driver.
hand-written schematic; LVS compares build/drivers/CMLDRV.gds against it.
Differential NMOS pair MA (gate INP, drain OUTN) / MB (gate INN, drain OUTP) steers the tail current of
MT into two rppd loads RN (OUTN) / RP (OUTP) to VDDIO. MT is biased on chip: MR (9.8u / 1.0u, MT's L),
diode-connected on pin IREF, mirrors 80u / 9.8u = 8.16: MR sits at Vds = Vgs ~1.57 V, MT at ~1.4 V, and
with an 8:1 ratio channel-length modulation left the tail 0.3-5.2 % short of 4 mA over the corners
(extracted; ss_150 the worst); 8.16 centres it. Stated reference: IREF = 0.5 mA, an external (or
bandgap-derived) current sunk into IREF from VDDIO -> tail 4 mA (+/- 5 %) at every corner.
Polarity: OUTP is the drain of the INN device, so INP high (INP > INN) -> MA takes the tail current ->
OUTN pulled down, OUTP at VDDIO: OUTP follows INP, OUTN follows INN (non-inverting INP -> OUTP).
Design point (VDDIO 3.3 V, tt 27 C, no external load): tail 4 mA, loads ~100 ohm each, single-ended
swing ~0.4 V (0.8 V differential).
IREF = 0.5 mA puts ~1.57 V on IREF (the old fixed VBIAS), ~4.07 mA in MT (measured in reports/drivers.md).
Input common mode 2.7 V (VDDIO - 0.6 V) keeps the pair saturated: INP/INN = 2.7 V +/- 0.5 V gives
OUTP/OUTN = 3.300 / 2.895 V (0.405 V single-ended, 0.81 V differential), tail 4.03 mA, tail node 1.47 V
(MT Vds > its overdrive). At +/-0.25 V the pair is not fully switched yet (0.29 V differential).
Devices: MA, MB sg13_hv_nmos W=40u total (ng=4 fingers of 10u) L=0.45u (Gat.a3);
MT sg13_hv_nmos W=80u total (ng=8 fingers of 10u) L=1.0u; w is the total width (IHP convention).
Loads: kit rppd (260 ohm/sq, res_typ), w=10u l=3.6u b=0, 100.5 ohm incl. the two heads (kit PCell value).
Current: 4 mA worst case (one side takes the whole tail) = 0.4 mA per um of width, a third of the kit's
1.2 mA/um (rppdG2_ipspec 1.2e3 A/m in sg13g2_tech_mod.json; the PCell's Imax is 12 mA at w=10u).
LVS: the kit extracts rppd as a 3-terminal device (R1 R2 sub) and compares w, l, ps and b; with b=0 the
extracted ps is 0, hence ps=0 here (ps only enters the model for bends). The third terminal is the
substrate under the resistor (pwell, tied to VSS by the ring).
Layout: all NMOS and the loads inside one p+ substrate-tie ring (VSS); ThickGateOx over the MOS only.

Pins: INP INN OUTP OUTN IREF VDDIO VSS. Hard block 25.60 x 32.76 um (build/drivers/CMLDRV.gds, odslice/layout/drivers.py); kit DRC and LVS in tests/test_drivers.py.

Measured (reports/drivers.md, extracted netlists):

| driver | corner | VOL (V) | VOH (V) | swing (V) | I(VDDIO) (mA) | delay (ns) | 10-90 % edge (ns) | eye (Mb/s: eye/swing) | max rate (Mb/s) | first closed (Mb/s) | S |
|---|---|---|---|---|---|---|---|---|---|---|---|
| CMLDRV | tt_27 | -0.419 | 0.415 | 0.834 | 4.57 | 0.15 | 0.46 | 50: 1.000 / 1600: 0.882 / 2263: 0.749 / 3200: 0.543 | 2263 | 3200 | 0.104 |
| CMLDRV | ss_125 | -0.420 | 0.416 | 0.836 | 4.39 | 0.17 | 0.51 | 50: 1.000 / 1131: 0.948 / 1600: 0.846 / 2263: 0.694 / 3200: 0.475 | 2263 | 3200 | 0.669 |
