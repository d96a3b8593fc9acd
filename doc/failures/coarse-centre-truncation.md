# Cell a ended one code low

With the coarse centre search as planned, cell a mostly ended at code 7 instead of 8,
because the coarse pass keeps the last centre that is still early. That spent range on
the side where cell b is later, and one noise case clipped cell b at code 0. The coarse
result is now moved one LSB (4 quarter units) later before cell a is searched, which
brings cell a back to code 8.
