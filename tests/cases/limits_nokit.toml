# A specification that names a kit Frast does not size for.
kind = "analog"
kit = "nokit"
