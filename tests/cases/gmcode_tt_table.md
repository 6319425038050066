<!-- test case: a gmcode table as sizing/gmcode.py writes it (tt, reset code 8 design) -->
# Gm against trim code, tt

tt models, 27 C, vdd 1.8 V, resistors and MIM nom. One bias block (ip/bias.spice, trim pins through 1 kOhm) drives a gm cell of 3, 6, 12 and 16 units (ip/gm.spice). Outputs held at v(vcm) by ammeters, load gate set by a bench loop that zeroes the common-mode output current, inputs at vcm, 1 V differential AC at 100 kHz. Gm per unit = current into outp per differential volt over the units; target 7.85 uS a unit at f0 = 2 MHz with 10 pF. Spread = (max - min) / mean of the four sizes (limit 0.5 %); f0 step = change of the mean from the code below.

| code | I_u uA | vcm V | Gm/u 3u uS | Gm/u 6u uS | Gm/u 12u uS | Gm/u 16u uS | spread % | f0 step % |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0 | 1.499 | 0.916 | 6.093 | 6.093 | 6.093 | 6.093 | 0.000 |  |
| 1 | 1.615 | 0.928 | 6.331 | 6.331 | 6.331 | 6.331 | 0.000 | +3.90 |
| 2 | 1.740 | 0.940 | 6.575 | 6.575 | 6.575 | 6.575 | 0.000 | +3.86 |
| 3 | 1.874 | 0.954 | 6.828 | 6.828 | 6.828 | 6.828 | 0.000 | +3.85 |
| 4 | 2.019 | 0.968 | 7.091 | 7.091 | 7.091 | 7.091 | 0.000 | +3.84 |
| 5 | 2.176 | 0.982 | 7.361 | 7.361 | 7.361 | 7.361 | 0.000 | +3.81 |
| 6 | 2.344 | 0.997 | 7.640 | 7.640 | 7.640 | 7.640 | 0.000 | +3.79 |
| 7 | 2.525 | 1.013 | 7.929 | 7.929 | 7.929 | 7.929 | 0.000 | +3.79 |
| 8 | 2.716 | 1.030 | 8.222 | 8.222 | 8.222 | 8.222 | 0.000 | +3.69 |
| 9 | 2.927 | 1.047 | 8.532 | 8.532 | 8.532 | 8.532 | 0.000 | +3.77 |
| 10 | 3.153 | 1.066 | 8.852 | 8.852 | 8.852 | 8.852 | 0.000 | +3.75 |
| 11 | 3.398 | 1.085 | 9.184 | 9.184 | 9.184 | 9.184 | 0.000 | +3.76 |
| 12 | 3.662 | 1.106 | 9.530 | 9.530 | 9.530 | 9.530 | 0.000 | +3.76 |
| 13 | 3.947 | 1.127 | 9.886 | 9.886 | 9.886 | 9.886 | 0.000 | +3.74 |
| 14 | 4.252 | 1.150 | 10.255 | 10.255 | 10.255 | 10.255 | 0.000 | +3.73 |
| 15 | 4.583 | 1.173 | 10.637 | 10.637 | 10.637 | 10.637 | 0.000 | +3.73 |

span Gm(15)/Gm(0) = 1.746; f0 step +3.69 to +3.90 %; worst spread between sizes 0.000 %

Operating point found by gmin or source stepping (it completed, and the bias current, load gate and common-mode current were checked) at codes 2, 8, 9.
