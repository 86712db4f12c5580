Model fit: Y response of the analog top without self-heating
.include @HEADER@
.include @NETLIST@
.include @ROOT@/blocks/apace_quad.spice
.include @ROOT@/benches/model_top_circuit.sp

* AC probes of the four log nodes (each diode array's emitter), silent but in their own runs
Iprobe_pa 0 xdut.xcore.emit_pa dc 0 ac 0
Iprobe_na 0 xdut.xcore.emit_na dc 0 ac 0
Iprobe_pb 0 xdut.xcore.emit_pb dc 0 ac 0
Iprobe_nb 0 xdut.xcore.emit_nb dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* Y response
* ngspice's AC run with selft on disagrees with the DC slope below the thermal
* pole, so the response is taken with selft off and the heating added by the law.
ac dec 20 1e6 30e9
wrdata model_top_ac.txt vr(outp,outn) vi(outp,outn)

* inner nodes, for the law's input and follower sections
wrdata model_top_ac_nodes.txt vr(xdut.ycp,xdut.ycn) vi(xdut.ycp,xdut.ycn) vr(xdut.coll_p,xdut.coll_n) vi(xdut.coll_p,xdut.coll_n)

* admittance of each log node, for the capacitance that the diodes' current charges
* One ampere in, Y quiet; 100 to 300 MHz spans the 100 MHz tone and its third harmonic.
alter @vyd[acmag] = 0
alter @iprobe_pa[acmag] = 1
ac lin 3 1e8 3e8
wrdata model_log_pa.txt vr(xdut.xcore.emit_pa) vi(xdut.xcore.emit_pa)
alter @iprobe_pa[acmag] = 0
alter @iprobe_na[acmag] = 1
ac lin 3 1e8 3e8
wrdata model_log_na.txt vr(xdut.xcore.emit_na) vi(xdut.xcore.emit_na)
alter @iprobe_na[acmag] = 0
alter @iprobe_pb[acmag] = 1
ac lin 3 1e8 3e8
wrdata model_log_pb.txt vr(xdut.xcore.emit_pb) vi(xdut.xcore.emit_pb)
alter @iprobe_pb[acmag] = 0
alter @iprobe_nb[acmag] = 1
ac lin 3 1e8 3e8
wrdata model_log_nb.txt vr(xdut.xcore.emit_nb) vi(xdut.xcore.emit_nb)
alter @iprobe_nb[acmag] = 0
alter @vyd[acmag] = 1

* full-scale tones on Y, for the large-signal pole
* The 0.5 GHz tone is the reference, and each record's last two cycles are read.
* Steps of at most 5 ps (10 ps at 0.5 GHz) read each fundamental within 0.07 % of
* 1 ps steps at tt, in under half the time.
option method=gear
alterparam ftone=0.5e9
reset
tran 5p 8n 0 10p
wrdata model_tone_0g5.txt v(outp) v(outn)
alterparam ftone=1.5e9
reset
tran 5p 4n 0 5p
wrdata model_tone_1g5.txt v(outp) v(outn)
alterparam ftone=2.5e9
reset
tran 5p 3.2n 0 5p
wrdata model_tone_2g5.txt v(outp) v(outn)
.endc
.end
