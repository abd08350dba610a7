.. Written by make model-defaults (model/params.tcl) from the block runs at tt

====================  ========  ========  ========
Parameter             100 uA    1 mA      20 mA
====================  ========  ========  ========
Pass current IP       116.2 uA  1.016 mA  20.02 mA
EAO                   0.791 V   0.815 V   0.881 V
VSG                   0.674 V   0.813 V   1.082 V
Driver gain DRV       5.55      5.83      2.68
PG pole FPG           1.81 MHz  1.57 MHz  3.63 MHz
PG share of VOUT KGD  0.46      0.35      0.28
gm of MP              1.76 mS   15.5 mS   126 mS
gds of MP             101 uS    845 uS    11.4 mS
Supply term GIN       157 uS    1.44 mS   15 mS
gmb of MP             477 uS    3.81 mS   25.5 mS
Amplifier DC gain A0  37.4      34.8      27.3
VIN term CIN          0.0266    0.0275    0.0312
Ground current IQ     43.9 uA   46.6 uA   54.8 uA
====================  ========  ========  ========

==========================  ===========
Parameter                   Value
==========================  ===========
Reference point VOUT1       1.4013 V
Supply at that point VIN0   1.7999 V
Reference input VREF0       0.9000 V
Integral gain KI            4.35e+05 /s
Cc path gain KP             0.142
Cc path pole FCC            4.33 MHz
Output node CNODE           42.2 pF
Divider RDIV                86.6 kOhm
Well's share of VOUT AW     0.800
Well's share of VIN AI      0.179
Well time constant TAUW     2.63 us
Soft start TAUSS            2.23 us
VIN current while off IOFF  1.09 nA
==========================  ===========
