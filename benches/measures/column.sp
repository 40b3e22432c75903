* ==============================================================================
* column.sp  Data-line split and word-line timing by cycle
* ==============================================================================
.control

meas tran supply find v(vdd) at=3n
let half = supply / 2

* Cycle 1: write 0, row 15, column 0
meas tran wen_1 when v(wen)=$&half rise=1 from=4n to=10n
meas tran wl_end_1 when v(wl15)=$&half fall=1 from=4n to=15.5n
let write_on_1 = (wl_end_1 - wen_1) * 1e9

* Cycle 2: write 0, row 15, column 1
meas tran wen_2 when v(wen)=$&half rise=1 from=16n to=22n
meas tran wl_end_2 when v(wl15)=$&half fall=1 from=16n to=27.5n
let write_on_2 = min(write_on_1, (wl_end_2 - wen_2) * 1e9)

* Cycle 3: write 0, row 15, column 2
meas tran wen_3 when v(wen)=$&half rise=1 from=28n to=34n
meas tran wl_end_3 when v(wl15)=$&half fall=1 from=28n to=39.5n
let write_on_3 = min(write_on_2, (wl_end_3 - wen_3) * 1e9)

* Cycle 4: write 1, row 14, column 0
meas tran wen_4 when v(wen)=$&half rise=1 from=40n to=46n
meas tran wl_end_4 when v(wl14)=$&half fall=1 from=40n to=51.5n
let write_on_4 = min(write_on_3, (wl_end_4 - wen_4) * 1e9)

* Cycle 5: write 1, row 14, column 1
meas tran wen_5 when v(wen)=$&half rise=1 from=52n to=58n
meas tran wl_end_5 when v(wl14)=$&half fall=1 from=52n to=63.5n
let write_on_5 = min(write_on_4, (wl_end_5 - wen_5) * 1e9)

* Cycle 6: write 1, row 14, column 2
meas tran wen_6 when v(wen)=$&half rise=1 from=64n to=70n
meas tran wl_end_6 when v(wl14)=$&half fall=1 from=64n to=75.5n
let write_on_6 = min(write_on_5, (wl_end_6 - wen_6) * 1e9)

* Cycle 7: write 1, row 15, column 3
meas tran wen_7 when v(wen)=$&half rise=1 from=76n to=82n
meas tran wl_end_7 when v(wl15)=$&half fall=1 from=76n to=87.5n
let write_on_7 = min(write_on_6, (wl_end_7 - wen_7) * 1e9)

* Cycle 8: write 0, row 14, column 3
meas tran wen_8 when v(wen)=$&half rise=1 from=88n to=94n
meas tran wl_end_8 when v(wl14)=$&half fall=1 from=88n to=99.5n
let write_on_8 = min(write_on_7, (wl_end_8 - wen_8) * 1e9)

* Cycle 9: read 1, row 15, column 3
meas tran wl_9 when v(wl15)=$&half rise=1 from=100n to=106n
meas tran wl_off_9 when v(wl15)=$&half fall=1 from=100n to=106n
meas tran sae_9 when v(sae)=$&half rise=1 from=100n to=106n
meas tran dl_9 find v(xs.dl) when v(sae)=$&half rise=1 from=100n to=106n
meas tran dlb_9 find v(xs.dlb) when v(sae)=$&half rise=1 from=100n to=106n
let split_9 = (dl_9 - dlb_9) * 1000
let wl_to_sae_9 = (sae_9 - wl_9) * 1e9
let wl_on_9 = (wl_off_9 - wl_9) * 1e9

* Cycle 10: read 0, row 14, column 3
meas tran wl_10 when v(wl14)=$&half rise=1 from=112n to=118n
meas tran wl_off_10 when v(wl14)=$&half fall=1 from=112n to=118n
meas tran sae_10 when v(sae)=$&half rise=1 from=112n to=118n
meas tran dl_10 find v(xs.dl) when v(sae)=$&half rise=1 from=112n to=118n
meas tran dlb_10 find v(xs.dlb) when v(sae)=$&half rise=1 from=112n to=118n
let split_10 = min(split_9, (dlb_10 - dl_10) * 1000)
let wl_to_sae_10 = max(wl_to_sae_9, (sae_10 - wl_10) * 1e9)
let wl_on_10 = max(wl_on_9, (wl_off_10 - wl_10) * 1e9)

* Cycle 11: write 0, row 15, column 0
meas tran wen_11 when v(wen)=$&half rise=1 from=124n to=130n
meas tran wl_end_11 when v(wl15)=$&half fall=1 from=124n to=135.5n
let write_on_11 = min(write_on_8, (wl_end_11 - wen_11) * 1e9)

* Cycle 12: read 1, row 15, column 3
meas tran wl_12 when v(wl15)=$&half rise=1 from=136n to=142n
meas tran wl_off_12 when v(wl15)=$&half fall=1 from=136n to=142n
meas tran sae_12 when v(sae)=$&half rise=1 from=136n to=142n
meas tran dl_12 find v(xs.dl) when v(sae)=$&half rise=1 from=136n to=142n
meas tran dlb_12 find v(xs.dlb) when v(sae)=$&half rise=1 from=136n to=142n
let split_12 = min(split_10, (dl_12 - dlb_12) * 1000)
let wl_to_sae_12 = max(wl_to_sae_10, (sae_12 - wl_12) * 1e9)
let wl_on_12 = max(wl_on_10, (wl_off_12 - wl_12) * 1e9)

* Each figure is the end of a chain through its cycles, so a cycle whose
* measure failed leaves it undefined and nothing is printed.
let split_mv     = split_12
let wl_to_sae_ns = wl_to_sae_12
let wl_on_ns     = wl_on_12
let write_on_ns  = write_on_11
print split_mv wl_to_sae_ns wl_on_ns write_on_ns
.endc
