Deviation attempt 1: faster PG node, low driver ratio
=====================================================

Rows: undershoot and overshoot (at most 200 mV for a 100 uA to 20 mA step with
1 us edges), with every other dynamic row kept.

What changed and why
--------------------

We raised the PG pole with R_PG's current and lowered the driver ratio K to 100,
so that Mb2 lowers the PG node's impedance as the load grows, and halved C_EAO
to raise Kp. The divider gave up 9 uA to pay for R_PG.

Sizes: R_PG 23 kOhm, K = 100 (Mb2 18/0.18), Mb1 18/1.5, C_EAO 8.1 pF,
Rs 28 kOhm, divider 8 uA.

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
ss_cold     0      1.81   2.14   0.751  2.04   2.04    1.6     1.91   41    
ss_cold     100 uA 14.9   3.82   0.751  16.8   8.02    7.2     15.3   -3    
ff_cold     0      2.41   2.83   0.9    2.73   2.73    1.5     2.02   47    
ff_cold     100 uA 17.4   4.55   0.9    19.6   9.45    6.4     13.3   -2    
ss_hot      20 mA  71.5   67.5   0.606  80.8   n/a     0.21    61.9   88    
ff_hot      0      1.03   2.76   0.708  1.17   1.17    0.53    0.615  50    
ff_hot      100 uA 8.73   3.84   0.708  9.87   6.16    3.7     6.09   19    
ff_hot      1 mA   20.5   14.7   0.708  23.1   18.4    5.9     26.1   36    
ff_hot      20 mA  82.7   77.7   0.708  93.4   n/a     0.46    75.3   76    
=========== ====== ====== ====== ====== ====== ======= ======= ====== ======

The hand calculation put the 100 uA crossover at 8 MHz to 9.5 MHz, twice the
PG pole, and the testbench agreed (7.2 MHz at ss_cold, margin below 0 deg). With
K = 100, Mb1 must sink 1.76 I_MP/K at 20 mA, so EAO swings 0.4 V across the
step instead of 0.12 V, and the integral path spends the whole edge slewing it.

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
tt          229        396       2.58     2.12     3 (100 uA)     57.5   
ss_cold     176        258       2.24     none     -3 (100 uA)    65.9   
ss_hot      280        264       3.22     2.74     15 (100 uA)    46.8   
ff_hot      325        541       2.84     2.66     19 (100 uA)    47.2   
ff_cold     202        496       2.28     none     -2 (100 uA)    71.8   
=========== ========== ========= ======== ======== ============== =======

The 100 uA crossover moved above the PG pole, and the low driver ratio made EAO
swing 0.4 V across the step, which the integral path slews through the whole
edge.

Why it was not kept
-------------------

Rejected: the margin at 100 uA is gone at both cold corners, the ground current
reaches 72 uA at ff_cold, and the undershoot at ff_hot is still 325 mV.
