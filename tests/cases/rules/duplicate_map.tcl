entry grid 0.005 um x.1b
map ndiff mvndiff
map ndiff mvpdiff
