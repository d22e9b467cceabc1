* ==============================================================================
* demux4.sp    1:4 demultiplexer from three demux2 in two levels
* ==============================================================================
* The 4 GHz level splits the stream into earlier (e) and later (f) bits, and
* each 2 GHz demux2 splits those again. Output k carries stream bit 4m + k, so
* o0 is the earliest bit of every word.
*
* The divider chain clocks the four banks as follows (I and Q of each div2,
* a bar meaning p and n swapped at the port).
*   phase 0 (MSB and LSB)   c4 = Q-bar of div2 at 4 GHz   c2 = Q of div2 at 2 GHz
*   phase 1 (MSB and LSB)   c4 = I of div2 at 4 GHz       c2 = Q of div2 at 2 GHz
* The 2 GHz div2 is clocked by the 4 GHz Q-bar, and the 1 GHz div2 by the
* 2 GHz I.
* With these clocks, output k of the bank of phase p carries symbol
* n = n0 + 2(4m + k) + p, with n0 common to all four banks and set by the
* divider start states.

.subckt demux4 dp dn c4p c4n c2p c2n o0p o0n o1p o1n o2p o2n o3p o3n vbt vcc vss

* 4 GHz level
xfirst  dp    dn    c4p   c4n   ep    en    fp    fn    vbt  vcc  vss  demux2

* inter-level wire, 50 um
xwep    ep    vss   cparasitic c=10f
xwen    en    vss   cparasitic c=10f
xwfp    fp    vss   cparasitic c=10f
xwfn    fn    vss   cparasitic c=10f
xwcp    c2p   vss   cparasitic c=10f
xwcn    c2n   vss   cparasitic c=10f

* 2 GHz level
xeven   ep    en    c2p   c2n   o0p   o0n   o2p   o2n   vbt  vcc  vss  demux2 scale=0.5
xodd    fp    fn    c2p   c2n   o1p   o1n   o3p   o3n   vbt  vcc  vss  demux2 scale=0.5

.ends demux4
