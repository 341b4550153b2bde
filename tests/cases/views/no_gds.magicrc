# The kit's magicrc, then a gds command that writes no file
set env(PDK_ROOT) $env(KIT_ROOT)
source [file join $env(KIT_ROOT) sky130A libs.tech magic sky130A.magicrc]
proc gds {args} {}
