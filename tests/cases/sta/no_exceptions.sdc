# Stand-in for flow/kolm.sdc: no exceptions
