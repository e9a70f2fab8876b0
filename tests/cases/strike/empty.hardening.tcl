# no row

