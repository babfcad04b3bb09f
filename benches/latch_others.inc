* The other fourteen latches on a latch bench's STB line, seven deciding each way at 10 mV, each with the
* encoder's input buffer on Q. The including deck gives vcm, stb, pdb and vdrv.

.subckt other_latch stb pdb q vdd vd=0
ep srcp 0 vol='vcm + vd/2'
en srcn 0 vol='vcm - vd/2'
rsp srcp inp 10k
rsn srcn inn 10k
cop inp 0 10f
con inn 0 10f
xlatch inp inn stb pdb q vdd 0 tyrwin_latch
cwq q 0 6f
xload q 0 0 vdd vdd qbuf sky130_fd_sc_hd__buf_2
cbuf qbuf 0 12f
.ends other_latch

xother02 stb pdb q02 vdrv other_latch vd=10m
xother03 stb pdb q03 vdrv other_latch vd=-10m
xother04 stb pdb q04 vdrv other_latch vd=10m
xother05 stb pdb q05 vdrv other_latch vd=-10m
xother06 stb pdb q06 vdrv other_latch vd=10m
xother07 stb pdb q07 vdrv other_latch vd=-10m
xother08 stb pdb q08 vdrv other_latch vd=10m
xother09 stb pdb q09 vdrv other_latch vd=-10m
xother10 stb pdb q10 vdrv other_latch vd=10m
xother11 stb pdb q11 vdrv other_latch vd=-10m
xother12 stb pdb q12 vdrv other_latch vd=10m
xother13 stb pdb q13 vdrv other_latch vd=-10m
xother14 stb pdb q14 vdrv other_latch vd=10m
xother15 stb pdb q15 vdrv other_latch vd=-10m
