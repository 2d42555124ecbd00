"""What the project's command benches share: signoff's ngspice settings and the kit's cell library."""

import os

# the settings of signoff's own runs: one thread, hsa compatibility (the kit's models read differently
# without it)
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


def write_spiceinit(folder):
    with open(os.path.join(folder, ".spiceinit"), "w", encoding="ascii") as handle:
        handle.write(SPICEINIT)


def kit_library():
    """The kit's standard-cell SPICE library, which signoff gives decks but not commands."""
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd",
                        "spice", "sky130_fd_sc_hd.spice")
    if not os.path.exists(path):
        raise FileNotFoundError(f"no kit standard cells at {path}")
    return path
