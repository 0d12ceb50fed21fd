# Supply rejection lost 3 to 5 dB: the Miller capacitor's bottom plate over the VDD well

With the N1 limit drawn at the ends of the amplifier's rows 0 and 4 (commit d87a9a4), psrr_10k fell
from 68.6 to 64.0 dB at tt and from 62.2 to 59.4 dB at ss_hot (2 pF, no load; `signoff sim
signoff/malgap.toml psrr --corner tt,ss_hot --samples 0 -j 2`, against the same command on eb5837d).
The row's limit is 45 dB, so it stayed met.

Cause: the extracted coupling from N1, the second stage's gate, to VDD went from 8.1 to 12.8 fF. N1
is the Miller capacitor's bottom plate (Metal5, 37 x 37 um), and the layout script draws one NWELL
box over each pair of adjacent VDD rows, the bounding box of both rows' transistors. Row 4's three new
PMOS made that box reach past the left edge of the capacitor in row 3, so part of the plate lay over
the VDD well; before, the row ends already reached a little under it. Supply ripple coupled through
that capacitance into N1 reaches VREF times the first stage's 1/gm and the loop's 1/beta. Moving
the limit's devices between rows 0 and 1 alone left the 12.8 fF and the 59.1 dB at ss_hot unchanged.

Fix: the limit's PMOS (MLREF, MLPD, MLPM) sit in row 3 ahead of the Miller capacitor, so neither
row's well reaches under it, and MLIM and MLCOPY moved to row 1, beside MGAIN. N1 to VDD is now
1.3 fF, and psrr_10k is 71.1 dB at tt and 65.1 dB at ss_hot (same command), above eb5837d's; at
the five corners with 2 and 20 pF and 0 and 20 uA it lies between 64.96 dB (ss_hot, 2 pF, 20 uA) and
74.25 dB (62.06 dB at worst in the CI run of 8a356b2) (`signoff sim signoff/malgap.toml psrr --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2`, commit 044e86a). The
drawn amplifier is 144.2 x 158.5 um (22,855 um2; 132.0 x 160.0 um before the limit, 159.5 x 165.5 um
with it at the rows' ends).
