# GCT span against temperature: ss_cold turned over, ff_hot fell short

With the threshold-referenced span built from rppd segments (replica of 16 fingers at 4 uA, 690 ohm a segment), the codes bench gave (`signoff sim ... codes --corner C`, schematic):

| corner | vctrl code 0 | vctrl code 31 | range, dB | least step, dB | code of lowest gain |
|---|---|---|---|---|---|
| tt | 0.854 | 0.384 | 22.98 | 0.145 | 0 |
| ss_hot | 0.863 | 0.395 | 23.50 | 0.249 | 0 |
| ss_cold | 0.987 | 0.504 | 23.97 | -0.101 | 4 |
| ff_hot | 0.712 | 0.271 | 19.80 | 0.193 | 0 |
| ff_cold | 0.821 | 0.381 | 21.71 | 0.071 | 0 |

The replica runs in weak inversion, where its Vgs falls by roughly 1 mV/K, while the GCT's Rch near code 0 is set in strong inversion, where mobility falls with temperature. So the span was too wide when cold (ss_cold passed the turnover near 0.93 V and codes 0 to 4 stepped the wrong way) and too narrow when hot (ff_hot missed the 20 dB range by 0.2 dB). A shorter string with 8 replica fingers was worse at both ends (ss_cold least step -0.062 dB, ff_hot 19.0 dB).

The fix gives the span a positive temperature coefficient. Each segment is now mostly rsil (+3100 ppm/K) in series with a short rppd piece: 37.8 um of 0.5 um rsil and 1 um of 2 um rppd. An all-rsil string also passed every corner but left ff_cold at 20.06 dB. With the mixed segments the full `signoff run` on the schematic gives a range of 20.62 dB (ff_hot) to 24.52 dB (ss_cold) and a least step of 0.075 dB (ss_cold) to 0.30 dB (ff_cold), with code 0 the lowest gain at every corner. The margins are thin, and mismatch of the string and the replica is not in these rows.
