* ldo50 top cell: the segmented pass device with adaptive bias

* xea_n1 and xea_n2 are ldo_ea's cascode sources, named as ldo's extraction
* names them, so the dc testbench probes them in either cell
.subckt ldo50 VIN VSS VOUT VSNS VREF IBIAS EN
xbias VIN VSS IBIAS EN VREF VREFI NB NC ENB ldo_bias
xea VIN VSS VREFI FB NB NC VOUT EAO xea_n1 xea_n2 ldo_ea
xpair VSS VREFI FB NA NB xea_n1 xea_n2 VOUT EAO ldo50_pair
xdrv VIN VSS EAO PG EN ENB ldo_drv
xdrv2 VIN VSS EAO PG2 EN ldo50_drv2
xab VIN VSS PG PG2 NA ENB ldo50_ab
xpass VIN VSS PG PG2 VOUT EN NW ENB ldo50_pass
xfb VSNS FB VSS ldo50_fb
.ends
