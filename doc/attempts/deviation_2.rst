Deviation attempt 2: attempt 1 with the driver ratio kept
=========================================================

Rows: undershoot and overshoot (at most 200 mV for a 100 uA to 20 mA step with
1 us edges), with every other dynamic row kept.

What changed and why
--------------------

Attempt 1 let EAO swing 0.4 V across the step. We kept K = 2500 for a small EAO
swing and took the rest of attempt 1, with Mb1 at 6/1.5.

Sizes: as attempt 1 with K = 2500 and Mb1 6/1.5.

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
ss_cold     0      1.22   2.01   0.751  1.38   1.38    1.2     1.25   43    
ss_cold     100 uA 16.8   2.08   0.751  19     6.29    6       15.8   0     
ff_cold     0      1.63   2.66   0.9    1.84   1.84    1       1.31   48    
ff_cold     100 uA 17.9   2.73   0.9    20.3   7.43    5.6     13.6   -1    
ss_hot      20 mA  192    4.62   0.606  217    n/a     4       280    71    
ff_hot      0      0.688  2.66   0.708  0.778  0.778   0.44    0.461  48    
ff_hot      100 uA 7.78   2.7    0.708  8.79   4.87    3.1     5.02   31    
ff_hot      1 mA   47.9   3.13   0.708  54.1   13      5.4     54     14    
ff_hot      20 mA  229    5.65   0.708  259    n/a     6.3     425    22    
=========== ====== ====== ====== ====== ====== ======= ======= ====== ======

This is the fastest loop of the three (undershoot 285 mV, overshoot 306 mV at
ff_hot), but the hand calculation already showed the 100 uA crossover three
times above the PG pole, and the margin fell to 0 deg to 20 deg from 100 uA up.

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
tt          210        201       1.27     1.93     10 (1 mA)      57.4   
ss_cold     155        140       1.16     none     0 (100 uA)     65.8   
ss_hot      267        227       1.53     1.83     20 (1 mA)      46.7   
ff_hot      285        306       1.51     1.95     14 (1 mA)      47.1   
ff_cold     168        144       1.20     none     -1 (100 uA)    71.7   
=========== ========== ========= ======== ======== ============== =======

The fastest of the three and the only one that meets 200 mV anywhere in both
directions (tt, ss_cold, ff_cold), but unstable from 100 uA up.

Why it was not kept
-------------------

Rejected: the fastest loop of the three and the only one that meets 200 mV
anywhere in both directions, but the margin is 0 deg to 20 deg from 100 uA up
and the falling step rings at both cold corners.
