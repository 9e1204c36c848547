# Budgets between tcam_seq and tcam_core

# Every signal between the two blocks is split at the boundary. The driving block must
# settle it by a given time after the rising edge and hold it until a given time after
# the edge (its output delays). The receiving block takes it as settling one link later
# and changing one link earlier (its input delays), and times the rest of the path to
# its own registers. A path across the boundary therefore meets setup and hold whenever
# both blocks meet their own constraints. Both times count from each block's own mean
# clock arrival, so the links cover the wire between the blocks and the skew between
# their clock trees, which the macro's tree must keep within them. The header's droop
# slows the core's tree at the slow corner, so the settling link is the larger. Both
# blocks are timed at 100 MHz operation (5 ns), and each side of the boundary gets
# about half of the period.
set settle_link 0.20
set hold_link   0.10

# tcam_seq to tcam_core (second_half, ready, all_written)
set seq_settled 0.80
set seq_held    0.05

# rst_n through tcam_seq's reset gate to tcam_core's rst_n (core_rst_n)
set reset_settled 0.80

# tcam_core to tcam_seq (search, write, addr, hit, valid, full)
set core_settled 2.40
set core_held    0.15
