# HOLD REPAIR
# The half-band delay lines are about 7000 flip-flops in chains, and each chain link needs a hold
# buffer at the fast corner, more than the resizer's default cap of 20 % new buffers.
rename repair_timing_helper repair_timing_helper_stock
proc repair_timing_helper { args } {
  repair_timing_helper_stock {*}$args -max_buffer_percent 60
}
