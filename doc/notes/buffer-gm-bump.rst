Buffer Gm bump at the high end
==============================

The first buf_ota reached 43 uS at a 2.7 V common mode, 14.4 % from the mean
(buf_gm at tt, schematic). The NMOS pair's gm at 4 Ib is about 2.2 times its
gm at Ib rather than 2, because at Ib it sits near moderate inversion and its
source follows the common mode with body effect. Pairs sized for equal gm at
the two ends of the range therefore left the middle low.

We cut the NMOS main width by about 20 % against the PMOS and scaled both back
to about 40 uS. The deviation is now 10.4 % at tt, 8.9 % slow and 11.3 % fast (signoff run of
2026-12-24, schematic).
