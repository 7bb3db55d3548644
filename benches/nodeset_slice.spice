* emptied while the file is made again
