* ldo top cell

* xea_n1 and xea_n2 are ldo_ea's cascode sources, named as the extraction names
* them, so the dc testbench probes them in either view
.subckt ldo VIN VSS VOUT VSNS VREF IBIAS EN
xbias VIN VSS IBIAS EN VREF VREFI NB NC ENB ldo_bias
xea VIN VSS VREFI FB NB NC VOUT EAO xea_n1 xea_n2 ldo_ea
xdrv VIN VSS EAO PG EN ENB ldo_drv
xpass VIN VSS PG VOUT EN NW ldo_pass
xfb VSNS FB VSS ldo_fb
.ends
