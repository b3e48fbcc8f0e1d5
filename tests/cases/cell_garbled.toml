# Created by tunedgatecells net. This file is the cell's hand-kept source.
expression = "!(a1*a2*a3 + b1*b2)
style = "sp"
