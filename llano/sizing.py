"""Device sizing from the gm/ID tables (see llano.gmid)."""

import numpy as np

from llano.gmid import load

_tables = {}


def table(kind):
    if kind not in _tables:
        _tables[kind] = load(kind)
    return _tables[kind]


def width_for(kind, current, gm_id, length, vds=0.5):
    """Width (um) that carries current (A) at the given gm/ID (1/V) and length (um)."""
    density = float(table(kind).look_up("ID_W", GM_ID=gm_id, L=length, VDS=vds))
    if not np.isfinite(density) or density <= 0:
        raise ValueError(f"{kind}: gm/ID {gm_id} out of the table at L = {length}")
    return current / density


def operating_point(kind, current, width, length, vds=0.5):
    """gm/ID, VGS, gm, gds and cgg of a device of given size at a drain current."""
    lookup = table(kind)
    scale = width / 5.0
    vgs = lookup["VGS"]
    id_w = lookup.look_up("ID_W", VGS=vgs, L=length, VDS=vds)
    v = float(np.interp(np.log(current / width), np.log(np.maximum(id_w, 1e-30)), vgs))
    gm_id = float(lookup.look_up("GM_ID", VGS=v, L=length, VDS=vds))
    gds_id = float(lookup.look_up("GDS_ID", VGS=v, L=length, VDS=vds))
    cgg_w = float(lookup.look_up("CGG_W", VGS=v, L=length, VDS=vds))
    return {
        "vgs": v,
        "gm_id": gm_id,
        "gm": gm_id * current,
        "gds": gds_id * current,
        "cgg": cgg_w * width,
        "ft_hz": gm_id * current / (2 * np.pi * cgg_w * width),
    }


def report(name, kind, current, width, length, vds=0.5):
    op = operating_point(kind, current, width, length, vds)
    print(
        f"{name:10s} {kind} W={width:g} L={length:g} I={current*1e9:.1f}nA: "
        f"VGS={op['vgs']:.3f} V, gm/ID={op['gm_id']:.1f}/V, gm={op['gm']*1e6:.3g} uS, "
        f"gm/gds={op['gm']/op['gds']:.0f}, Cgg={op['cgg']*1e15:.0f} fF"
    )
    return op
