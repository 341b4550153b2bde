# the design's own step before CTS, without the library's
puts "own pre_cts: [llength [[ord::get_db_block] getInsts]] instances"
