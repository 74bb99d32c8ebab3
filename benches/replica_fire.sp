Jervale replica column alone, RWLD at half swing to SAE_RAW at half swing after one precharge

Vdd VDD 0 {vdd}

* precharge until 2 ns, then RWLD rises at 3 ns as in a read cycle
Vpchb pchb_src 0 pwl(0 0 2n 0 2.1n {vdd})
Rpchb pchb_src PCHB 1k
Vrwld rwld_src 0 pwl(0 0 3n 0 3.1n {vdd})
Rrwld rwld_src RWLD 1k
Rrow_off ROWOFF 0 1k

Xrep ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF ROWOFF
+ RWLD PCHB SAE_RAW VDD 0 jervale_replica

* SAE_RAW drives the set input of the control block's SAE latch: the gates of XMBP1 and XMBN1 of
* jervale_ctrl, with their drains on their sources
XMBP1 VDD SAE_RAW VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMBN1 0 SAE_RAW 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
save v(VDD) v(RWLD) v(SAE_RAW)
tran 5p 8n
let vdd_level = v(VDD)[0]
let half = 0.5*vdd_level
meas tran sae_before find v(SAE_RAW) at=2.9n
meas tran t_rwld when v(RWLD)=$&half rise=1
meas tran t_sae when v(SAE_RAW)=$&half rise=1
* SAE_RAW high before RWLD means the replica bitline was never precharged: no figure then
let t_rwld_to_sae_ns = (sae_before lt half) ? 1e9*(t_sae - t_rwld) : -1
echo "t_rwld_to_sae_ns = $&t_rwld_to_sae_ns"
.endc
.end
