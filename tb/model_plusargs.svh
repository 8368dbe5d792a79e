// MODEL FIGURES FROM PLUSARGS
real split_mv;
real latch_mv;
real offset_mv;
real access_ns;

task automatic take_plusargs;
  if ($value$plusargs("split_mv=%f", split_mv))   dut.split_mv  = split_mv;
  if ($value$plusargs("latch_mv=%f", latch_mv))   dut.latch_mv  = latch_mv;
  if ($value$plusargs("offset_mv=%f", offset_mv)) dut.offset_mv = offset_mv;
  if ($value$plusargs("access_ns=%f", access_ns)) dut.access_ns = access_ns;
endtask
