two-device deck of the device voltage check's tests, which run it with ngspice and read the raw files it writes

* run in this folder with the kit's .spiceinit beside the deck: ngspice -b two_devices.sp
* every terminal is held by a source, so the figures follow from the sources alone

.lib cornerMOSlv.lib mos_tt

* the nmos sits one level down, with its source on an inner node held at vss
.subckt nside d g b vss
Vsrc src vss 0
XM d g src b sg13_lv_nmos w=1u l=0.13u ng=1
.ends nside

.subckt pair g nd pd vdd nw vpw
XN nd g vpw 0 nside
XP pd g vdd nw sg13_lv_pmos w=1u l=0.13u ng=1
.ends pair

Vdd vdd 0 1.2
Vg g 0 pwl(0 0 50n 0 60n 1.1 250n 1.1 260n 0)
Vnd nd 0 0.6
Vpd pd 0 0.2
Vpw vpw 0 pwl(0 0 100n 0 150n -0.4 200n -0.4 250n 0 300n 0.25 350n 0.25 360n 0)
Vnw nw 0 pwl(0 1.2 400n 1.2 450n 0.9 480n 0.9 490n 1.2)
Xdut g nd pd vdd nw vpw pair

.control
set num_threads=1
save nointernals
tran 10n 500n
set filetype=binary
write two_devices.raw allv
set filetype=ascii
write two_devices_ascii.raw allv
.endc

.end
