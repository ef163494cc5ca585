Buffer noise and the read-noise estimate
========================================

The ADC samples the buffer output on 2 pF, so the buffer adds its own sampled
noise, 2kT gamma NF / Cc, to every read. The first cut gave 172 uV of the
332 uV read noise at tt (a noise factor of 29 against the budget's Cc of 2 pF)
and 371 uV at fast, over the 300 uV stretch row.

What sets it
------------

A scratch follower with per-device noise showed that at 100 kHz the summing
stage gives most of the white floor (top units about 40 %, bottom mirror about
35 %, the 0.9 kOhm rppd degeneration another 10 %), but that more than half of
the integrated noise lies above the loop bandwidth, where the output-side
cascodes dominate. Taking one summing unit away cut the factor only from 18.4
to 17.7. The bandwidth is the larger lever: the two cascoded-Miller capacitors
went from 25.8 to 36 um (about 2 pF each, 4.3 pF as the loop sees it from
Gm over the unity-gain frequency). This halves the noise power and costs
settling, which at slow went from 0.77 to 1.50 us against 2 us. The
degeneration was removed because it added as much noise as it took away.

The factor printed by the noise bench keeps the budget's 2 pF as its reference.
Against the 4.3 pF now in place the same noise is a factor of about 23.

kT/C on the virtual ground
--------------------------

The bench used to add kT (Cin + Cf + Cp) on vg to the three .noise terms. We
ran the phase-1 .noise of sample1 with only the phi1e switch (the kit's
transmission gate, on) between ideal sources and capacitors of 1, 0.5 and
0.1 pF. It integrates to 153.0 uV over 10 kHz to 10 GHz and 153.4 uV to
100 GHz, against 152.7 uV for 3 sqrt(kT / 1.6 pF). The phase-1 .noise therefore
already holds the charge that phi1e freezes, and the explicit term counted it a
second time. The bench still prints it as noise_ktc_vg_uv but leaves it out of
read_noise_uv.

Results
-------

``signoff sim signoff/column.toml noise --corner C``, frozen buf_ota
(commit 35d0333), schematic, estimate from .noise. All terms in uV at the
photodiode.

====== ======= ====== ===== ====== ====== ========== ==========
corner sample1 freeze hold  buffer kT/C   buffer NF  read noise
====== ======= ====== ===== ====== ====== ========== ==========
slow   171.6   103.1  101.6 91.1   90.3   9.76       224.5
tt     197.1   117.3  118.3 105.0  98.7   10.86      258.1
fast   223.7   131.0  136.8 119.9  106.1  12.25      293.1
====== ======= ====== ===== ====== ====== ========== ==========

The read noise meets 300 uV at every corner with the photodiode at
vdd - 0.3 V, and misses it at fast at the reset level. With the old double
count it would have been 276 uV at tt and 312 uV at fast, where the pixel,
the column load and the CDS OTA in the first two terms already give 260 uV.
