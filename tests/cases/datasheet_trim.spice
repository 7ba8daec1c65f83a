* Chosen code
.param trim_code = 5

.param trim_b0 = {trim_code - 2*floor(trim_code/2)}
