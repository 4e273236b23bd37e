* leef_ls: vddd to vdd level shifter, no static current
.subckt leef_ls vddd vdd vss in out outb

* vddd buffer
xinv1_p inb in vddd vddd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv1_n inb in vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv2_p drive inb vddd vddd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv2_n drive inb vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* latch
* The set branch passes through a device gated by vddd itself, so nothing can
* set the latch while vddd is absent.
xset hi drive mid vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 4u: wins over the latch pmos at 1.08 V gate drive
xset_en mid vddd vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xreset lo inb vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xhold_hi hi lo vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ weak: the nmos overrides it
xhold_lo lo hi vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclamp_lo lo hi vss vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ holds lo in the 0 state; hi has no such clamp

* default state
* With vddd absent neither branch drives. Only the 0 state holds itself (xclamp_lo),
* and xleak_hi lets a stranded 1 decay to it. The caps pick 0 while vdd ramps.
xleak_hi hi vdd vdd vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ off; outleaks the stacked set branch
xramp_hi vdd hi cap_cmim w=3u l=3u  $ 14 fF
xramp_lo lo vss cap_cmim w=3u l=3u

* outputs
xout_p out hi vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 200 fF in a few ns
xout_n out hi vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoutb_p outb lo vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoutb_n outb lo vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
