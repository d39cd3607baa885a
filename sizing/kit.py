"""The kit's model header and ngspice settings for the sizing scripts, which run outside signoff."""
KIT = "/opt/pdk/sky130A/libs.tech/combined"
# devices, resistors, resistor and capacitor pair, supply and temperature of each sign-off corner
CORNERS = {"tt": ("tt", "nom", "typical", 1.8, 27), "ss": ("ss", "high", "high", 1.71, 125),
           "ff": ("ff", "low", "low", 1.89, -40)}
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")


def header(corner, folder, temp=None, name="header.spice"):
    """Write the corner's model header into folder, at the corner's temperature unless temp is
    given, with the .spiceinit that the kit's models need; returns the header's path and VDD."""
    process, res, rescap, vdd, corner_temp = CORNERS[corner]
    temp = corner_temp if temp is None else temp
    pair = f"res_{rescap}__cap_{rescap}"
    lines = [f"* {corner} {temp:g} C", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {KIT}/continuous/parameters_fet_{process}.spice",
             f".include {KIT}/continuous/parameters_res_{res}.spice",
             f".include {KIT}/continuous/parameters_cap_{res}.spice"]
    lines += [f".include {KIT}/continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {KIT}/corners/{process}.spice", f".include {KIT}/corners/{process}/specialized_cells.spice",
              f".include {KIT}/rescap/{pair}.spice", f".include {KIT}/rescap/{pair}__lin.spice",
              ".option seed=1", f".temp {temp:g}", f".param vdd={vdd}", ""]
    path = folder / name
    path.write_text("\n".join(lines))
    # the kit's models need the same ngspice settings as signoff's runs
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    return path, vdd
