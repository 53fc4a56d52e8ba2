* Four-port AC run, one drive per port, every port at 50 ohm
.include tpad.inc
.include dut.inc

vdrive_in_p drive_in_p 0 dc 0 ac 0
vdrive_in_n drive_in_n 0 dc 0 ac 0
vdrive_out_p drive_out_p 0 dc 0 ac 0
vdrive_out_n drive_out_n 0 dc 0 ac 0
rport_in_p drive_in_p in_p 50
rport_in_n drive_in_n in_n 50
rport_out_p drive_out_p out_p 50
rport_out_n drive_out_n out_n 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

alter vdrive_in_p ac = 1
ac lin 119 1G 60G
wrdata ac_agc0_in_p.txt v(in_p) v(in_n) v(out_p) v(out_n)
alter vdrive_in_p ac = 0

alter vdrive_in_n ac = 1
ac lin 119 1G 60G
wrdata ac_agc0_in_n.txt v(in_p) v(in_n) v(out_p) v(out_n)
alter vdrive_in_n ac = 0

alter vdrive_out_p ac = 1
ac lin 119 1G 60G
wrdata ac_agc0_out_p.txt v(in_p) v(in_n) v(out_p) v(out_n)
alter vdrive_out_p ac = 0

alter vdrive_out_n ac = 1
ac lin 119 1G 60G
wrdata ac_agc0_out_n.txt v(in_p) v(in_n) v(out_p) v(out_n)
.endc
.end
