* ---------------------------------------------------------------------------
* hp_osc.spice  ring with load banks and injection switch
* ---------------------------------------------------------------------------

* The band inputs are named BAND0 to BAND4 because SPICE does not tell B0 from b0.

.subckt hp_osc VR VSS START INJ SEG BAND0 BAND1 BAND2 BAND3 BAND4 a0 a1 a2 a3 b0 b1 b2 b3

xring VR VSS START a0 a1 a2 a3 b0 b1 b2 b3 hp_ring
xinj  a0 a1 a2 a3 b0 b1 b2 b3 INJ SEG VSS hp_injsw

xbanka0 a0 VSS VR BAND0 BAND1 BAND2 BAND3 BAND4 hp_capbank
xbankb0 b0 VSS VR BAND0 BAND1 BAND2 BAND3 BAND4 hp_capbank
xbanka1 a1 VSS VR BAND0 BAND1 BAND2 BAND3 BAND4 hp_capbank
xbankb1 b1 VSS VR BAND0 BAND1 BAND2 BAND3 BAND4 hp_capbank
xbanka2 a2 VSS VR BAND0 BAND1 BAND2 BAND3 BAND4 hp_capbank
xbankb2 b2 VSS VR BAND0 BAND1 BAND2 BAND3 BAND4 hp_capbank
xbanka3 a3 VSS VR BAND0 BAND1 BAND2 BAND3 BAND4 hp_capbank
xbankb3 b3 VSS VR BAND0 BAND1 BAND2 BAND3 BAND4 hp_capbank

.ends hp_osc
