from dataclasses import dataclass

import numpy as np
import scipy.sparse
import scipy.sparse.linalg

ORDERS = 5                       # m1 to m5, which with m0 span the projection; the pi model takes y1 to y3


class TreeError(RuntimeError):
    pass


@dataclass
class Moments:
    """Transfer moments of every node (H = 1 + m1 s + m2 s^2 + ...) and driving-point admittance
    moments (Y = y1 s + y2 s^2 + y3 s^3 + ...) of one net, in SI units."""
    nodes: list
    m: np.ndarray                    # (ORDERS + 1, nodes), m[0] = 1
    y: np.ndarray                    # y1 to y(ORDERS)
    capacitance: np.ndarray          # F at each node, pins and coupling included
    edges: list                      # (node index, node index, ohm)
    loops: bool                      # True where the nodal solve gave them

    def index(self, node):
        return self.nodes.index(node)

    def elmore(self, node):
        return -self.m[1, self.index(node)]


def network(net, ground, pin_capacitance):
    """Nodes (driver first), each node's capacitance and the resistor list as index pairs.

    `ground` is the SPEF's capacitance to ground by node and `pin_capacitance` the receivers'
    pin capacitance by sink node, both in F.
    """
    root = net.driver.node
    names = [root]
    seen = {root}
    for first, second, _, _ in net.resistors:
        for node in (first, second):
            if node not in seen:
                seen.add(node)
                names.append(node)
    for node in list(ground) + list(pin_capacitance):
        if node not in seen:
            raise TreeError(f"net {net.name}: {node} carries capacitance but no resistor reaches it")
    position = {node: k for k, node in enumerate(names)}
    capacitance = np.zeros(len(names))
    for node, value in ground.items():
        capacitance[position[node]] += value
    for node, value in pin_capacitance.items():
        capacitance[position[node]] += value
    edges = [(position[first], position[second], ohms) for first, second, ohms, _ in net.resistors]
    return names, capacitance, edges


def moments(net, ground, pin_capacitance):
    """Path tracing on a tree, the nodal solve where the resistors form a loop."""
    names, capacitance, edges = network(net, ground, pin_capacitance)
    if len(edges) == len(names) - 1:
        m = path_tracing(len(names), capacitance, edges)
        loops = False
    else:
        m = nodal(len(names), capacitance, edges)
        loops = True
    y = np.array([capacitance @ m[order - 1] for order in range(1, ORDERS + 1)])
    return Moments(names, m, y, capacitance, edges, loops)


def tree_order(count, edges):
    """Parent, resistance to the parent and breadth-first order from node 0."""
    neighbours = [[] for _ in range(count)]
    for first, second, ohms in edges:
        neighbours[first].append((second, ohms))
        neighbours[second].append((first, ohms))
    parent = np.full(count, -1)
    resistance = np.zeros(count)
    order, visited = [0], np.zeros(count, bool)
    visited[0] = True
    for node in order:
        for other, ohms in neighbours[node]:
            if not visited[other]:
                visited[other] = True
                parent[other] = node
                resistance[other] = ohms
                order.append(other)
    if len(order) != count:
        raise TreeError("the resistors do not connect every node to the driver")
    return parent, resistance, order


def path_tracing(count, capacitance, edges):
    """m[k] of every node, two passes over the tree for each order.

    The upward pass sums C m[k-1] over each node's subtree, which is the charge downstream of
    the resistor above it; the downward pass drops R times that sum along every path.
    """
    parent, resistance, order = tree_order(count, edges)
    m = np.zeros((ORDERS + 1, count))
    m[0] = 1.0
    for k in range(1, ORDERS + 1):
        downstream = capacitance * m[k - 1]
        for node in reversed(order[1:]):
            downstream[parent[node]] += downstream[node]
        for node in order[1:]:
            m[k, node] = m[k, parent[node]] - resistance[node] * downstream[node]
    return m


def conductance(count, edges):
    """The network's conductance matrix, driver node included, as a sparse matrix."""
    rows, columns, values = [], [], []
    for first, second, ohms in edges:
        siemens = 1.0 / ohms
        rows += [first, second, first, second]
        columns += [first, second, second, first]
        values += [siemens, siemens, -siemens, -siemens]
    return scipy.sparse.csc_matrix((values, (rows, columns)), shape=(count, count))


def nodal(count, capacitance, edges):
    """m[k] from the conductance matrix with the driver node held: G m[k] = -C m[k-1]."""
    matrix = conductance(count, edges)[1:, 1:]
    try:
        solve = scipy.sparse.linalg.splu(matrix.tocsc())
    except RuntimeError as error:
        raise TreeError(f"the conductance matrix is singular: {error}") from None
    m = np.zeros((ORDERS + 1, count))
    m[0] = 1.0
    for k in range(1, ORDERS + 1):
        m[k, 1:] = solve.solve(-capacitance[1:] * m[k - 1, 1:])
    return m
