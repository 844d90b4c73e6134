# Crowbar charge: predriver with pre-skew vs balanced

Bench (`odslice/benches/crowbar.j2`, `make crowbar`): the predriver (netlist: extracted netlist) drives the intended output pair of PREDRV_X1, sg13_hv_pmos W=40u L=0.40u ng=8 and sg13_hv_nmos W=20u L=0.45u ng=4, into 5 pF plus the pad's own 0.22 pF (sg13g2_IOPadIn, kit typ Liberty); OE = 1, A edges 100 ps. Crowbar charge Q = integral of min(I_p, I_n) over each output transition (pC). Non-overlap: time from the crossing (50 %) of the gate that turns its device off to the crossing of the gate that turns the other on (ns, positive = no overlap of the gate commands). ss_150 is informative.

| corner | edge | Q pre-skew (pC) | Q balanced (pC) | lower with skew | non-overlap skew / bal (ns) | pad delay skew / bal (ns) |
|---|---|---|---|---|---|---|
| tt_27 | data rise | 0.000675 | 0.269 | yes | 0.430 / -0.208 | 2.035 / 1.551 |
| tt_27 | data fall | 5.8e-06 | 0.158 | yes | 0.162 / -0.187 | 1.647 / 1.291 |
| ss_125 | data rise | 4.65e-05 | 0.129 | yes | 0.657 / -0.251 | 3.062 / 2.327 |
| ss_125 | data fall | 1.13e-05 | 0.127 | yes | 0.249 / -0.277 | 2.462 / 1.882 |
| ff_m40 | data rise | 0.00391 | 0.497 | yes | 0.320 / -0.171 | 1.457 / 1.115 |
| ff_m40 | data fall | 0.000966 | 0.205 | yes | 0.117 / -0.134 | 1.208 / 0.974 |
| ss_150 (informative) | data rise | 4.97e-05 | 0.122 | yes | 0.706 / -0.245 | 3.203 / 2.428 |
| ss_150 (informative) | data fall | 2.35e-05 | 0.132 | yes | 0.264 / -0.285 | 2.567 / 1.961 |

With pre-skew the crowbar charge is lower at every corner and edge.

## Predriver + output stage pairs

Bench (`odslice/benches/crowbar_pair.j2`): each predriver (extracted netlist) drives its output stage (the driver block's extracted netlist, build/drivers/pex) into 5 pF plus 0.22 pF of pad; OE = 1, A edges as above. I_p and I_n are the sums of the currents through a 0 V source at the VDDIO-side terminal of every PMOS finger and the VSS-side terminal of every NMOS finger of the block. Q / load = crowbar charge over the charge the load takes per edge, C x VDDIO. Gates apart: the non-overlap of the gate commands at the block's gate pins is positive.

| pair | corner | edge | Q (pC) | Q / load | peak min(I_p, I_n) (mA) | non-overlap (ns) | pad delay (ns) | gates apart |
|---|---|---|---|---|---|---|---|---|
| PREDRV_X1 + INVDRV_X1 | tt_27 | data rise | 8.36e-05 | 0.000485 % | 0.00013 | 0.507 | 2.201 | yes |
| PREDRV_X1 + INVDRV_X1 | tt_27 | data fall | 8.26e-06 | 4.8e-05 % | 2.92e-05 | 0.220 | 1.798 | yes |
| PREDRV_X1 + INVDRV_X1 | ss_125 | data rise | 7.96e-05 | 0.000509 % | 7.43e-05 | 0.777 | 3.310 | yes |
| PREDRV_X1 + INVDRV_X1 | ss_125 | data fall | 1.4e-05 | 8.93e-05 % | 1.95e-05 | 0.342 | 2.708 | yes |
| PREDRV_X1 + INVDRV_X1 | ff_m40 | data rise | 0.00013 | 0.000692 % | 0.000421 | 0.374 | 1.579 | yes |
| PREDRV_X1 + INVDRV_X1 | ff_m40 | data fall | 1.06e-05 | 5.66e-05 % | 3.92e-05 | 0.154 | 1.308 | yes |
| PREDRV_X4 + INVDRV_X4 | tt_27 | data rise | 0.000853 | 0.00495 % | 0.00188 | 0.478 | 1.258 | yes |
| PREDRV_X4 + INVDRV_X4 | tt_27 | data fall | 0.0231 | 0.134 % | 0.28 | 0.233 | 1.018 | yes |
| PREDRV_X4 + INVDRV_X4 | ss_125 | data rise | 0.000792 | 0.00506 % | 0.00109 | 0.732 | 1.872 | yes |
| PREDRV_X4 + INVDRV_X4 | ss_125 | data fall | 0.00128 | 0.00819 % | 0.024 | 0.363 | 1.572 | yes |
| PREDRV_X4 + INVDRV_X4 | ff_m40 | data rise | 0.000971 | 0.00517 % | 0.00384 | 0.355 | 0.916 | yes |
| PREDRV_X4 + INVDRV_X4 | ff_m40 | data fall | 0.0829 | 0.441 % | 0.965 | 0.162 | 0.719 | yes |
| PREDRV_X8 + INVDRV_X8 | tt_27 | data rise | 0.00224 | 0.013 % | 0.00633 | 0.489 | 1.035 | yes |
| PREDRV_X8 + INVDRV_X8 | tt_27 | data fall | 0.195 | 1.13 % | 1.65 | 0.242 | 0.840 | yes |
| PREDRV_X8 + INVDRV_X8 | ss_125 | data rise | 0.00214 | 0.0136 % | 0.00375 | 0.748 | 1.535 | yes |
| PREDRV_X8 + INVDRV_X8 | ss_125 | data fall | 0.067 | 0.428 % | 0.494 | 0.378 | 1.304 | yes |
| PREDRV_X8 + INVDRV_X8 | ff_m40 | data rise | 0.00225 | 0.012 % | 0.0103 | 0.364 | 0.757 | yes |
| PREDRV_X8 + INVDRV_X8 | ff_m40 | data fall | 0.455 | 2.42 % | 4.19 | 0.165 | 0.590 | yes |

The gate commands never overlap; largest crowbar charge 0.455 pC (PREDRV_X8 + INVDRV_X8, ff_m40, data fall).
