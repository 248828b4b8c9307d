from crivet.layout import Cell


def draw(template=None):
    cell = Cell("FILL_1", 1, template)
    cell.frame(ties=False)
    return cell
