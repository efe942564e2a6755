* HEISS channel insertion loss

.include bench/heiss_channel.sp

* 50 ohm ends
Vsrc src 0 dc 0 ac 1
Rsrc src near 50
Xchannel near far heiss_channel
Rload far 0 50

.control
set num_threads=1
ac lin 1 1e9 1e9
let loss_db = -db(2*v(far)/v(src))
echo "loss_db = $&loss_db"
.endc

.end
