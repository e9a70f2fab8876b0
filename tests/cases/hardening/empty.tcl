# no rows here

