# Bias generator: power-down leakage of long NMOS devices

The long NMOS devices of this kit have a low threshold, and at ff_hot (85 C, 1.32 V) they leak about 16 nA per um of width with the gate at VSS. An earlier version drew 0.49 uA in power-down at ff_hot in bench/bias_check.sp (VDD plus the IREF pin). Of that, 0.32 uA went through the 20 um reference switch into the pin, and most of the VDD share went from the trimmed PMOS gate, which is pulled to VDD, through the legs to VSS.

Two changes bring it to 0.21 uA (0.16 uA at the pin, 0.05 uA from VDD, bias_check at ff_hot, `signoff sim`, schematic). The reference switch is 10 um wide, the narrowest tried that still passes 50 uA at ss_cold (in a separate ngspice run at ss_cold, 5 um needed more than 1 V at the pin). The legs and the DAC copy each get a minimum-length NMOS enable driven by pd_n in series, since a short device leaks about six times less for its width. The enables are common to all legs, so their drop does not change the trim ratios.
