import klayout.db as db

from bulkdrive import draw
from bulkdrive.checks.rings import Nets, read_top
from bulkdrive.magic import build_devices
from bulkdrive.primitives.bias_array import bias_array_from_netlist


def stripes_by_row(path, name):
    """x of every met1 stripe on a diffusion, by the stripe's net and its row's height."""
    layout, top = read_top(path, name)
    nets = Nets(layout, top)
    diffusion = db.Region(top.begin_shapes_rec(layout.layer(65, 20))).merged()
    found = {}
    for polygon in db.Region(top.begin_shapes_rec(layout.layer(68, 20))).merged().each():
        for under in diffusion.interacting(db.Region(polygon)).each():
            row = round(under.bbox().bottom * layout.dbu, 3)
            net = nets.name_at("met1", polygon)
            found.setdefault((net, row), []).append(polygon.bbox().center().x * layout.dbu)
    return found


def draw_bias_array(folder, netlist_text):
    """The OTA's bias array, read from the netlist, drawn into folder as ota_bias.gds."""
    array = bias_array_from_netlist(netlist_text)
    path = folder / f"{array.name}.gds"
    draw.write_gds(array.layout(build_devices(array.devices(), folder / "devices")), path)
    return array, path
