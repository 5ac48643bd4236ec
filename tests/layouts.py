import klayout.db as db

from bulkdrive.checks.rings import Nets, read_top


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
