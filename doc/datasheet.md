# cbpf datasheet (preliminary, schematic)

cbpf is a third-order complex bandpass filter centred at +2 MHz for the I/Q outputs of
a low-IF receiver, in SKY130 at 1.8 V. It passes the wanted channel with 0.75 MHz of
3 dB half-bandwidth and rejects the image at -2 MHz. The figures below come from
transistor-level simulation of the schematic in the sign-off run of
signoff/cbpf.toml (.ci/run); no block is drawn yet, so nothing here includes layout
parasitics beyond the estimated wire loads.

## Operating conditions

| parameter | value |
|---|---|
| supply | 1.7 to 1.9 V |
| temperature | -40 to 85 C |
| input common mode | v(vcm), from the vcm pin (0.92 V at ss, 1.05 V at tt, 1.22 V at ff, code 8) |
| input level | up to 200 mV peak differential envelope, from 1 kOhm |
| output load | 1 pF a pin |
| trim | 4 bits, code chosen at 27 C and 1.8 V, then held |

## Characteristics

Process corners as signed off: tt (27 C, 1.8 V), ss (-40 C, 1.7 V, high R and C) and
ff (85 C, 1.9 V, low R and C), each at its searched trim code (7, 13 and 0).

| parameter | tt | ss | ff | limit |
|---|---|---|---|---|
| image rejection at -2 MHz, worst of 10 mismatch samples | 41.4 dB | 39.6 dB | 41.9 dB | >= 30 dB |
| centre frequency error before trim | +3.6 % | -16.8 % | +29.5 % | +-30 % |
| centre frequency error after trim, 27 C | -0.09 % | +0.92 % | -1.55 % | +-2.5 % |
| centre frequency error, code held, worst of -40/85 C and 1.7/1.9 V | -2.79 % | -3.09 % | -4.02 % | +-7 % |
| gain variation 1.5 to 2.5 MHz | 0.545 dB | | | <= 1 dB (tt) |
| passband gain at 2 MHz | -1.04 dB | | | |
| in-band IM3, two tones of 100 mV peak differential | -27.4 dBc | -23.9 dBc | -28.2 dBc | <= -30 dBc (missed) |
| in-band IM3 at ss, 85 C, 1.7 V | | -32.8 dBc | | <= -30 dBc |
| input noise per pin, 1.5 to 2.5 MHz, ss at 85 C | | 133.6 uVrms | | <= 120 uVrms (missed) |
| channel (wanted over image) from the supply ramp | 43.6 dB | 46.9 dB | 40.6 dB | >= 30 dB |
| test-mode reading (tone off over on) | 44.0 dB | 43.8 dB (own run) | | >= 30 dB (tt) |
| CMFB phase margin, worst node, codes 0 and 15 | 64.3 deg | 63.1 deg | 63.6 deg | >= 55 deg |
| output buffer phase margin, 1 pF | 67.3 deg | 67.4 deg | 66.7 deg | >= 55 deg |
| bias start-up, worst scenario | 2.8 us | 5.0 us | 1.9 us | <= 20 us |
| supply power at the searched code | 2.19 mW | 1.85 mW | 2.30 mW | <= 2.4 mW (tt) |

The test-mode reading at ss comes from `signoff sim signoff/cbpf.toml tmode --corner ss`;
the sign-off run judges it at tt only. The power at ss and ff is printed by the chan
bench and judged at tt only.

## Trim

Each code step raises the tail current by 7.6 % and the centre frequency by 3.7 to
3.9 % at tt; code 0 gives the lowest frequency and code 8 is the reset code. The Gm
span from code 0 to 15 is 1.74. Every cell size follows the same law (`make gmcode`):

![Gm per unit against code at tt](img/gmcode_tt.png)

## Response

![Quadrature response at tt](img/ac_tt.png)
