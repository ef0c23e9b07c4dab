import os
import xml.etree.ElementTree as ElementTree
from functools import lru_cache
from pathlib import Path


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def properties_file():
    return kit_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


@lru_cache(maxsize=None)
def layer_map(path=None):
    """Purpose names of the kit's layer properties, such as 'Metal1.pin', to (layer, datatype)."""
    path = Path(path) if path else properties_file()
    if not path.is_file():
        raise FileNotFoundError(f"kit layer properties not found: {path}")
    layers = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        layers[name.strip()] = (int(layer), int(datatype))
    if "Metal1.drawing" not in layers:
        raise ValueError(f"no Metal1.drawing in {path}: not a layer properties file of the kit")
    return layers


def layer(name):
    """(layer, datatype) of a kit layer; a bare name means its drawing purpose."""
    full = name if "." in name else f"{name}.drawing"
    layers = layer_map()
    if full not in layers:
        raise KeyError(f"the kit has no layer {full}")
    return layers[full]
