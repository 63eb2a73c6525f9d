* sardriverbuffer: the core and the macro, assembled from the five leaf cells

* Wire loads are estimates for the floorplan in the plan (blocks in one row, about 120 um by 90 um),
* at 0.1 fF/um for met1/met2 over field, each with its length beside it.
.subckt sardrv_core VDD VSS INP INN OUT PD IBIAS
xbias VDD VSS IBIAS PD NB PB PDX PDXB sardrv_bias
xpair VDD VSS INP INN V1 NB PDX PDXB sardrv_pair
xstage2 VDD VSS V1 OUT NB sardrv_stage2
xcomp VDD VSS V1 OUT NB PB PDX PDXB VZ sardrv_comp
xclamp VDD VSS INP OUT V1 VZ PDX PDXB sardrv_clamp

* wire loads
cw_nb NB VSS 25f      $ 250 um: bias to tail, sink and replica sink
cw_pb PB VSS 10f      $ 100 um: bias to the replica's Ir source
cw_pdx PDX VSS 30f    $ 300 um: PD buffer to every block
cw_pdxb PDXB VSS 30f  $ 300 um: PD buffer to every block
cw_v1 V1 VSS 15f      $ 150 um: pair to M6, Mz and the V1 pull-up
cw_vz VZ VSS 5f       $ 50 um: Mz and Cc to the VZ pull-up
cw_out OUT VSS 20f    $ 200 um: M6/M7 drains to Cc, the clamp, INN and the pin
cw_inp INP VSS 10f    $ 100 um: pin to M2 and the clamp
cw_inn INN VSS 5f     $ 50 um: feedback to M1

* junction load
* Mz's isolated p-well to its deep n-well (at VDD), 30 um x 12 um: 128 fF at the tt operating point.
* A capacitor stands in for the kit's pw2dn diode, whose series resistance divided by this area
* leaves ngspice a false DC current of tens of uA into V1.
cj_mzwell V1 VDD 128f
.ends

* Unity gain: INN is tied to OUT inside the macro. Loop-gain benches break it by using sardrv_core.
.subckt sardriverbuffer VDD VSS IN OUT PD IBIAS
xcore VDD VSS IN OUT OUT PD IBIAS sardrv_core
.ends
