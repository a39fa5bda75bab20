* no leaf cells
