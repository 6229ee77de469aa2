# A cells section with no cell in it
[cells]
