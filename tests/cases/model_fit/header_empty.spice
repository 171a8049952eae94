* empty header
