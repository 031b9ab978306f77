"""The process kit as tampad finds it under $PDK_ROOT: pads, corners, run-time
copies, and the kit's own LVS."""
