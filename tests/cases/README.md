# Test cases

The `wrdata_*.txt` files are written by ngspice from `wrdata_sample.sp`, a
first-order RC lag (RC = 50 ps) driven by a 0.3 V, 2 GHz sine. They are
regenerated with the command below, run in this folder.

    ngspice -b wrdata_sample.sp

The samples are listed in the following table.

| File | Contents | Expected result |
|---|---|---|
| `wrdata_tran.txt` | transient, `v(in)` and `v(out)`, 10 ps maximum step to 2.5 ns | read |
| `wrdata_ac.txt` | AC, 21 points from 1 to 3 GHz, complex `v(in)` and `v(out)` | read |
| `wrdata_dc.txt` | DC sweep of the source, scale `v-sweep` | read |
| `wrdata_ac_multiscale.txt` | AC written without `wr_singlescale` | refused |

The `garbled_*.txt` files are copies of the first rows of the AC or
transient sample, each with the one defect listed below. The reader must
refuse every one of them.

| File | Defect |
|---|---|
| `garbled_empty.txt` | no content |
| `garbled_header_only.txt` | header line and no data rows |
| `garbled_no_header.txt` | data rows without the header line |
| `garbled_ragged.txt` | third row lacks its last column |
| `garbled_text.txt` | letter `l` in place of the digit `1` in an exponent |
| `garbled_nan.txt` | `nan` in place of a value |
| `garbled_blank_line.txt` | blank line between data rows |
| `garbled_repeated_name.txt` | `v(out)` named in two columns that are not adjacent |
