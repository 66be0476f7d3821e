"""GDS of a built cell, written with gdstk."""

import gdstk

LAYER_NAMES = {
    "Activ": "Activ.drawing",
    "GatPoly": "GatPoly.drawing",
    "Cont": "Cont.drawing",
    "Metal1": "Metal1.drawing",
    "pSD": "pSD.drawing",
    "NWell": "NWell.drawing",
    "prBoundary": "prBoundary.boundary",
}


def write(rules, layout, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(layout.name)
    for name, items in layout.shapes.items():
        layer, datatype = rules.layer(LAYER_NAMES[name])
        polygons = [gdstk.rectangle((rect.x0 / 1000, rect.y0 / 1000), (rect.x1 / 1000, rect.y1 / 1000))
                    for rect, _ in items]
        for polygon in gdstk.boolean(polygons, [], "or", layer=layer, datatype=datatype):
            cell.add(polygon)
    pin_layer, pin_type = rules.layer("Metal1.pin")
    text_layer, text_type = rules.layer("Metal1.text")
    for net, rect in layout.pin_shapes():
        cell.add(gdstk.rectangle((rect.x0 / 1000, rect.y0 / 1000), (rect.x1 / 1000, rect.y1 / 1000),
                                 layer=pin_layer, datatype=pin_type))
        cell.add(gdstk.Label(net, ((rect.x0 + rect.x1) / 2000, (rect.y0 + rect.y1) / 2000),
                             layer=text_layer, texttype=text_type))
    library.write_gds(str(path))
