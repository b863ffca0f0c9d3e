* piestack range: widths at the switch gates for trim codes 0 and 15
* ============================================================================
* range.sp    Trim range at the ends of the code
* ============================================================================

.param flo = 1.5e9
.include $ROOT/spice/piestack.spice
.include $ROOT/spice/piestack_wires.spice
.include $ROOT/benches/include/held_codes.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach code 0 15
  alterparam code = $code
  reset
  tran 10p 8n 0 5p
  wrdata code$code v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3)
end
quit
.endc

.end
