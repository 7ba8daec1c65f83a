* ------------------------------------------------------------------------
* trim.spice  wordline underdrive code read by every bench
* ------------------------------------------------------------------------
* Chosen code, held at every corner (doc/trim_record.rst, `make trim-record`)
.param trim_code = 3

* ---------------------------------------------------------------- code bits
.param trim_b0 = {trim_code - 2*floor(trim_code/2)}
.param trim_b1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_b2 = {floor(trim_code/4)}
