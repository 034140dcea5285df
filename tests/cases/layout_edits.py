# ============================================================================
# layout_edits.py         edits applied to a built GDS before a check
# ============================================================================
def strip_labels(layout, cell):
    """Remove every text from the cell and all cells below it."""
    for child in [cell.cell_index(), *cell.called_cells()]:
        for index in layout.layer_indexes():
            shapes = layout.cell(child).shapes(index)
            for shape in [shape for shape in shapes.each() if shape.is_text()]:
                shapes.erase(shape)
