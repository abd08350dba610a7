Deviation attempt 3: the first cut with a faster PG node
========================================================

Rows: undershoot and overshoot (at most 200 mV for a 100 uA to 20 mA step with
1 us edges), with every other dynamic row kept.

What changed and why
--------------------

We kept the first cut's divider, degeneration and C_EAO, and took only the PG
pole (R_PG 23 kOhm) and the wider Mb1 (6/1.5) from attempt 1.

Sizes: the first cut with R_PG 23 kOhm and Mb1 6/1.5.

Hand calculation
----------------

The method is the one in doc/stability.rst (section "Loop revision"): gm from an
EKV interpolation, the PG node as R_PG in parallel with 1/gm of Mb2 and 3 pF of
gate, 40 pF at the output, G2 = gm_b1 Z_PG gm_MP, the zero at
beta gm1_eff/(2 pi Cc) and the proportional crossover Kp G2/(2 pi C_out). The
hand figures were written before the first simulation. The bench columns are the
stability testbench (EAO break) on the schematic.

=========== ====== ====== ====== ====== ====== ======= ======= ====== ======
Corner      Load   G2     PG     Zero   Kp G2  Cross   Cross   G2     Margin
                   (mS)   pole   (MHz)  /2piC  hand    bench   bench  bench
                          (MHz)         (MHz)  (MHz)   (MHz)   (mS)   (deg)
=========== ====== ====== ====== ====== ====== ======= ======= ====== ======
ss_cold     0      2.4    2.02   0.557  1.36   1.36    1       2.23   60    
ss_cold     100 uA 17.8   2.08   0.557  10.1   4.58    4.2     16.8   32    
ff_cold     0      3.21   2.67   0.684  1.81   1.81    0.94    2.41   65    
ff_cold     100 uA 19.3   2.73   0.684  10.9   5.46    3.9     14.8   35    
ss_hot      20 mA  193    4.63   0.473  109    n/a     0.5     281    85    
ff_hot      0      1.36   2.66   0.567  0.77   0.77    0.35    0.845  59    
ff_hot      100 uA 8.39   2.7    0.567  4.74   3.58    1.3     5.46   76    
ff_hot      1 mA   48.2   3.14   0.567  27.2   9.24    3.6     54.5   46    
ff_hot      20 mA  229    5.66   0.567  129    n/a     4.1     425    53    
=========== ====== ====== ====== ====== ====== ======= ======= ====== ======

The PG pole moved up 2.5 times, but the wider Mb1 raised G2 with it, so the
crossover at 100 uA and 1 mA rose from 2.3 MHz to 4 MHz to 6 MHz, where Md3's
input pole and the mirror pole cost the margin (32 deg at ss_cold). It also
needs 67 uA at tt.

Figures at the five corners
---------------------------

Step, stability and iq testbenches, ``signoff sim`` on the schematic with the
amplifier's 78 um2 loads. "none" means that VOUT never settled in the window,
because the loop rang. The margin is the lowest of 0, 100 uA, 1 mA and 20 mA.

=========== ========== ========= ======== ======== ============== =======
Corner      Undershoot Overshoot Settle   Settle   Worst margin   Ground
            (mV)       (mV)      rise     fall     deg (load)     current
                                 (us)     (us)                    (uA)
=========== ========== ========= ======== ======== ============== =======
tt          245        322       1.98     2.23     40 (1 mA)      67.3   
ss_cold     181        223       1.75     1.85     32 (100 uA)    74.4   
ss_hot      317        250       2.54     2.68     52 (1 mA)      55.0   
ff_hot      338        497       2.30     2.75     45 (5 mA)      58.3   
ff_cold     186        234       1.64     1.98     28 (1 mA)      83.1   
=========== ========== ========= ======== ======== ============== =======

The PG pole rose, but G2 rose with the wider Mb1, so the margin at 100 uA and
1 mA fell to 28 deg to 45 deg, the deviation barely moved, and the ground
current went to 67 uA.

Why it was not kept
-------------------

Rejected: the deviation barely moved (338 mV and 497 mV at ff_hot), the margin
at 100 uA and 1 mA fell to 28 deg to 45 deg, and the ground current went to 67
uA.
