* {{ name }}: {{ device }} of W x L = {{ "%g" | format(width) }} x {{ "%g" | format(length) }} um, top plate first
.subckt {{ name }} {{ ports | join(" ") }}
XC1 top bottom {{ device }} w={{ "%g" | format(width) }} l={{ "%g" | format(length) }}
.ends
