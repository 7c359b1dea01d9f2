oscillator noise currents into the held tank at points along the cycle
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/coil.sp

.param vla=2.5 vlb=2.5 vba=1.85 vbb=1.85

* supplies and bias stimulus, as in the tuning bench
vcc vcc 0 {vcc}
vdd vdd 0 {vdd} ac 1
iivco 0 ivco 25u
vvvar vvar_s 0 1.0
rvvar vvar_s vvar 15k
vvbank vbank_s 0 0.6
rvbank vbank_s vbank 10k
vvbg vbg_s 0 1.1
rvbg vbg_s vbg 10k
ven en_s 0 {vdd}
ren en_s en 1k
vbit0 b0_s 0 @B0@
rbit0 b0_s b0 1k
vbit1 b1_s 0 @B1@
rbit1 b1_s b1 1k
vbit2 b2_s 0 @B2@
rbit2 b2_s b2 1k
vctl vctrl_s 0 @VLOCK@
rctl vctrl_s vctrl 1k

* oscillator, coil, first divider and output buffer
xvco la lb outp outn vctrl b0 b1 b2 en ivco vvar vbank vbg vcc vdd 0 vco
xcoil la lb vcc coil
xwire_p outp 0 cparasitic c=12f
xwire_n outn 0 cparasitic c=12f
iidiv 0 idiv 25u
iibuf 0 ibuf 25u
xdiv outp outn d1p d1n en idiv vcc 0 div2_cml
xbuffer outp outn bufp bufn en ibuf vcc 0 buffer
xdiv_load_p d1p 0 cparasitic c=20f
xdiv_load_n d1n 0 cparasitic c=20f
xbuf_load_p bufp 0 cap_cmim w=7.3u l=7.3u
xbuf_load_n bufn 0 cap_cmim w=7.3u l=7.3u

* tank and bases held at one instant of the cycle, since the bases are ac coupled;
* the held sources carry the noise current into each side, read as 1 v an ampere
vhla la 0 {vla}
vhlb lb 0 {vlb}
vhba xvco.ba 0 {vba}
vhbb xvco.bb 0 {vbb}
hsa sa 0 vhla 1
hsb sb 0 vhlb 1
bsum sc 0 v=v(sa)+v(sb)

* the held points seldom converge by direct iteration, so each goes straight to gmin stepping
.options noopiter

.control
@POINTS@
.endc
.end
