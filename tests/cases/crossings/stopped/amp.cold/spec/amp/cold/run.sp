amp: open-loop gain and offset

.include cells.spice
.control
tran 1n 10u
meas tran settle_time when v(out)=0.5 rise=1
echo "gain_db = $&gain_db"
echo "offset_mv = $&offset_mv"
echo "swing_v = $&swing_v"
echo "note: gain from the hold configuration"
echo "idd_ua = $&idd_ua"
.endc
.end
