* ldo50 top cell: the segmented pass device with adaptive bias

.subckt ldo50 VIN VSS VOUT VSNS VREF IBIAS EN
xbias VIN VSS IBIAS EN VREF VREFI NB NC ENB ldo_bias
xea VIN VSS VREFI FB NB NC NA VOUT EAO ldo50_ea
xdrv VIN VSS EAO PG EN ENB ldo_drv
xdrv2 VIN VSS EAO NB PG2 EN ldo50_drv2
xab VIN VSS PG PG2 NA ENB ldo50_ab
xpass VIN VSS PG PG2 VOUT EN NW ldo50_pass
xfb VSNS FB VSS ldo_fb
.ends
