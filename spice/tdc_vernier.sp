* tdc_vernier: 24-stage Vernier line with one arbiter per stage

.subckt tdc_vernier VDD VSS ST2 SP2
+ VT0 VT1 VT2 VT3 VT4 VT5 VT6 VT7 VT8 VT9 VT10 VT11
+ VT12 VT13 VT14 VT15 VT16 VT17 VT18 VT19 VT20 VT21 VT22 VT23
+ DONE

* delay stages and arbiters
* Arbiter i compares the slow line (s) against its complement one stage on (sb) when the fast
* line (f) arrives. That complement falls only after s has risen, so one input of the arbiter's
* NMOS pair is always high and the latch keeps a path to ground while it decides.
xst0 VDD VSS ST2 SP2 s1 f1 sb1 tdc_vernier_stage
xar0 VDD VSS f1 s1 sb2 VT0 vtb0 tdc_arbiter
xst1 VDD VSS s1 f1 s2 f2 sb2 tdc_vernier_stage
xar1 VDD VSS f2 s2 sb3 VT1 vtb1 tdc_arbiter
xst2 VDD VSS s2 f2 s3 f3 sb3 tdc_vernier_stage
xar2 VDD VSS f3 s3 sb4 VT2 vtb2 tdc_arbiter
xst3 VDD VSS s3 f3 s4 f4 sb4 tdc_vernier_stage
xar3 VDD VSS f4 s4 sb5 VT3 vtb3 tdc_arbiter
xst4 VDD VSS s4 f4 s5 f5 sb5 tdc_vernier_stage
xar4 VDD VSS f5 s5 sb6 VT4 vtb4 tdc_arbiter
xst5 VDD VSS s5 f5 s6 f6 sb6 tdc_vernier_stage
xar5 VDD VSS f6 s6 sb7 VT5 vtb5 tdc_arbiter
xst6 VDD VSS s6 f6 s7 f7 sb7 tdc_vernier_stage
xar6 VDD VSS f7 s7 sb8 VT6 vtb6 tdc_arbiter
xst7 VDD VSS s7 f7 s8 f8 sb8 tdc_vernier_stage
xar7 VDD VSS f8 s8 sb9 VT7 vtb7 tdc_arbiter
xst8 VDD VSS s8 f8 s9 f9 sb9 tdc_vernier_stage
xar8 VDD VSS f9 s9 sb10 VT8 vtb8 tdc_arbiter
xst9 VDD VSS s9 f9 s10 f10 sb10 tdc_vernier_stage
xar9 VDD VSS f10 s10 sb11 VT9 vtb9 tdc_arbiter
xst10 VDD VSS s10 f10 s11 f11 sb11 tdc_vernier_stage
xar10 VDD VSS f11 s11 sb12 VT10 vtb10 tdc_arbiter
xst11 VDD VSS s11 f11 s12 f12 sb12 tdc_vernier_stage
xar11 VDD VSS f12 s12 sb13 VT11 vtb11 tdc_arbiter
xst12 VDD VSS s12 f12 s13 f13 sb13 tdc_vernier_stage
xar12 VDD VSS f13 s13 sb14 VT12 vtb12 tdc_arbiter
xst13 VDD VSS s13 f13 s14 f14 sb14 tdc_vernier_stage
xar13 VDD VSS f14 s14 sb15 VT13 vtb13 tdc_arbiter
xst14 VDD VSS s14 f14 s15 f15 sb15 tdc_vernier_stage
xar14 VDD VSS f15 s15 sb16 VT14 vtb14 tdc_arbiter
xst15 VDD VSS s15 f15 s16 f16 sb16 tdc_vernier_stage
xar15 VDD VSS f16 s16 sb17 VT15 vtb15 tdc_arbiter
xst16 VDD VSS s16 f16 s17 f17 sb17 tdc_vernier_stage
xar16 VDD VSS f17 s17 sb18 VT16 vtb16 tdc_arbiter
xst17 VDD VSS s17 f17 s18 f18 sb18 tdc_vernier_stage
xar17 VDD VSS f18 s18 sb19 VT17 vtb17 tdc_arbiter
xst18 VDD VSS s18 f18 s19 f19 sb19 tdc_vernier_stage
xar18 VDD VSS f19 s19 sb20 VT18 vtb18 tdc_arbiter
xst19 VDD VSS s19 f19 s20 f20 sb20 tdc_vernier_stage
xar19 VDD VSS f20 s20 sb21 VT19 vtb19 tdc_arbiter
xst20 VDD VSS s20 f20 s21 f21 sb21 tdc_vernier_stage
xar20 VDD VSS f21 s21 sb22 VT20 vtb20 tdc_arbiter
xst21 VDD VSS s21 f21 s22 f22 sb22 tdc_vernier_stage
xar21 VDD VSS f22 s22 sb23 VT21 vtb21 tdc_arbiter
xst22 VDD VSS s22 f22 s23 f23 sb23 tdc_vernier_stage
xar22 VDD VSS f23 s23 sb24 VT22 vtb22 tdc_arbiter
xst23 VDD VSS s23 f23 s24 f24 sb24 tdc_vernier_stage
xar23 VDD VSS f24 s24 sb25 VT23 vtb23 tdc_arbiter

* end load and DONE
* The spare stage loads stage 23 like the others and gives arbiter 23 its complement.
xst24 VDD VSS s24 f24 s25 f25 sb25 tdc_vernier_stage
xdone s25 VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_2

.ends tdc_vernier
