def solve(grid, nets):
    return None
