# CMLDRV

odslice CMLDRV: class A current-mode (CML) pad output driver.
hand-written schematic; LVS compares build/drivers/CMLDRV.gds against it.
Differential NMOS pair MA (gate INP, drain OUTN) / MB (gate INN, drain OUTP) steers the tail current of
MT (gate VBIAS, biased from outside) into two rppd loads RN (OUTN) / RP (OUTP) to VDDIO.
Polarity: OUTP is the drain of the INN device, so INP high (INP > INN) -> MA takes the tail current ->
OUTN pulled down, OUTP at VDDIO: OUTP follows INP, OUTN follows INN (non-inverting INP -> OUTP).
Design point (VDDIO 3.3 V, tt 27 C, no external load): tail 4 mA, loads ~100 ohm each, single-ended
swing ~0.4 V (0.8 V differential).
VBIAS = 1.57 V gives 4.00 mA at INP = INN = 2.7 V (ngspice, cornerMOShv mos_tt, cornerRES res_typ).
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

Pins: INP INN OUTP OUTN VBIAS VDDIO VSS. Hard block 25.60 x 32.76 um (build/drivers/CMLDRV.gds, odslice/layout/drivers.py); kit DRC and LVS in tests/test_drivers.py.

Measured (reports/drivers.md, extracted netlists):

| driver | corner | VOL (V) | VOH (V) | swing (V) | I(VDDIO) (mA) | delay (ns) | eye at 25 / 50 / 100 / 200 / 400 / 800 / 1600 Mb/s | max rate (Mb/s) | S |
|---|---|---|---|---|---|---|---|---|---|
| CMLDRV | tt_27 | -0.408 | 0.404 | 0.812 | 3.96 | 0.15 | 1.00 / 1.00 / 1.00 / 1.00 / 1.00 / 0.99 / 0.88 | >= 1600 (top of the sweep) | 0.098 |
| CMLDRV | ss_125 | -0.304 | 0.302 | 0.606 | 2.69 | 0.17 | 1.00 / 1.00 / 1.00 / 1.00 / 1.00 / 0.99 / 0.85 | >= 1600 (top of the sweep) | 0.216 |
