# The case constraints with the setup check on one keeper input cut
source $::env(KOLM_ROOT)/tests/cases/block/wide_and.sdc
set_false_path -setup -to [get_pins {keeper_and.keeper.level1[0].cell/A}]
