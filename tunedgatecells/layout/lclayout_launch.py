"""lclayout's command line, with its router's spacing conflicts listed from both nodes.

The runner starts it with the lclayout environment's interpreter; lclayout is imported only there.
"""

import sys


def symmetric(conflicts):
    """Every conflict listed under both of its nodes; a node new to the table blocks itself, as in lclayout."""
    both = {node: set(others) for node, others in conflicts.items()}
    for node, others in conflicts.items():
        for other in others:
            both.setdefault(other, {other}).add(node)
    return both


def patch():
    from lclayout.graphrouter import pathfinder

    route = pathfinder._route

    # lclayout lists a Via1 node's conflicts with Metal1 nodes, but not the reverse, and its
    # single-net pass after global routing blocks only the listed conflicts of the other nets.
    # A net re-routed there could take a Via1 beside another net's contact pad, so both
    # directions are listed before routing.
    def route_with_both_directions(*arguments, node_conflict=None, **options):
        return route(*arguments, node_conflict=symmetric(node_conflict or {}), **options)

    pathfinder._route = route_with_both_directions


def main():
    patch()
    from lclayout.standalone import main as lclayout_main

    return lclayout_main()


if __name__ == "__main__":
    sys.exit(main())
