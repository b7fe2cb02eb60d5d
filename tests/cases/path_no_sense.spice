* ============================================================================
* path_no_sense.spice    amplifier without its SENSE port
* ============================================================================
.subckt husreg_pass VIN GATE VOUT
bpass  VIN   VOUT  I = 0.5m*(V(VIN) - V(GATE) - 0.45)
.ends husreg_pass

.subckt husreg_div VOUT VFB VSS
rtop   VOUT  VFB   23k
rbot   VFB   VSS   23k
.ends husreg_div

.subckt husreg_bias VIN VSS IBIAS PBIAS NCAS PCAS
rib    IBIAS VSS   100k
rpbias PBIAS VSS   100k
rncas  NCAS  VSS   100k
rpcas  PCAS  VSS   100k
.ends husreg_bias

.subckt husreg_ea VIN VSS INP INN OUT VOUT PBIAS RUN NBIAS
iout   OUT   VSS   3u
.ends husreg_ea
