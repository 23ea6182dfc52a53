model kit: the blocks' res_high_po and cap_mim_m3_1 instances at this corner
.include @@header@@
@@devices@@
.control
set num_threads=1
op
@@prints@@
.endc
.end
