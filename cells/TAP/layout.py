from crivet.layout import Cell


def draw(template=None):
    cell = Cell("TAP", 1, template)
    cell.frame(ties=True)
    return cell
