import spicerun


def run(make, place, name, steps):
    """Run a deck made for a maximum time step, again with each smaller step in turn where ngspice stalls.
    The kit's gate-current model stalls ngspice at some sharp edges, and a smaller step gets past them."""
    for step in steps:
        try:
            return spicerun.run(make(step), place, name)
        except spicerun.SimulationError:
            log = (place / f"{name}.log").read_text(errors="replace")
            if "timestep too small" not in log.lower() or step == steps[-1]:
                raise
