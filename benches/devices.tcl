# Parameters of the "devices" bench.  devices: list of {tag model w l}.
devices {}
freq 30e6
