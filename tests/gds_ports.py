# Port edges of a drawn block


def port_edges(cell, layer):
    """The edge nearest each port label"""
    box = cell.dbbox()
    edges = {}
    for shape in cell.shapes(layer).each():
        text = shape.dtext
        distance = {"left": text.x - box.left, "right": box.right - text.x, "top": box.top - text.y,
                    "bottom": text.y - box.bottom}
        edges[text.string] = min(distance, key=distance.get)
    return edges
