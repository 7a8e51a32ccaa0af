// Spacing conflicts between grid items

use crate::frame::Frame;
use crate::geom::{uncovered, Rect};
use crate::grid::{distance, End, Grid, Layer};
use std::collections::{BTreeSet, HashSet};

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Relation {
    /// never both used, whatever their nets
    Exclusive,
    /// never used by two different nets
    Foreign,
    /// never used by two different nets, and by one net only together with an item that fills the gap
    Bridged(Vec<usize>),
}

pub struct Conflicts {
    pub pairs: Vec<(usize, usize, Relation)>,
}

/// The region between two separate rectangles, across their common span or their corners.
fn gap(a: &Rect, b: &Rect) -> Rect {
    let (x0, x1) = if a.x1 < b.x0 {
        (a.x1, b.x0)
    } else if b.x1 < a.x0 {
        (b.x1, a.x0)
    } else {
        (a.x0.max(b.x0), a.x1.min(b.x1))
    };
    let (y0, y1) = if a.y1 < b.y0 {
        (a.y1, b.y0)
    } else if b.y1 < a.y0 {
        (b.y1, a.y0)
    } else {
        (a.y0.max(b.y0), a.y1.min(b.y1))
    };
    Rect::new(x0, y0, x1, y1)
}

/// Shapes of the layers that one rule compares, sorted by their left edge.
fn shapes_of(grid: &Grid, layers: &[Layer]) -> Vec<(usize, Rect)> {
    let mut shapes: Vec<(usize, Rect)> = Vec::new();
    for (index, item) in grid.items.iter().enumerate() {
        for (layer, rect, _) in &item.shapes {
            if layers.contains(layer) {
                shapes.push((index, *rect));
            }
        }
    }
    shapes.sort_by_key(|(index, rect)| (rect.x0, *index));
    shapes
}

/// Pairs of items with shapes closer than `space`, one shape from each list.
fn close_pairs(first: &[(usize, Rect)], second: &[(usize, Rect)], space: i64) -> BTreeSet<(usize, usize)> {
    let widest = second.iter().map(|(_, rect)| rect.x1 - rect.x0).max().unwrap_or(0);
    let mut pairs = BTreeSet::new();
    for (a, ra) in first {
        let start = second.partition_point(|(_, rb)| rb.x0 < ra.x0 - widest - space);
        for (b, rb) in &second[start..] {
            if rb.x0 > ra.x1 + space {
                break;
            }
            if a != b && distance(ra, rb) < space as f64 {
                pairs.insert((*a.min(b), *a.max(b)));
            }
        }
    }
    pairs
}

pub fn build(frame: &Frame, grid: &Grid) -> Conflicts {
    let mut pairs = Vec::new();

    // metals and poly: other nets keep their space, one net fills its notches
    for (layer, space) in [(Layer::Metal1, frame.m1_space), (Layer::Metal2, frame.m2_space), (Layer::GatPoly, frame.poly_space)] {
        let shapes = shapes_of(grid, &[layer]);
        for (a, b) in close_pairs(&shapes, &shapes, space) {
            pairs.push((a, b, spacing_relation(grid, layer, space, a, b, &shapes)));
        }
    }

    // cuts, contacts beside gates, and the router's room at pins
    let contacts = shapes_of(grid, &[Layer::DiffCont, Layer::PolyCont]);
    let exclusive = [
        (contacts.clone(), contacts.clone(), frame.contact_space),
        (shapes_of(grid, &[Layer::Via1]), shapes_of(grid, &[Layer::Via1]), frame.via_space),
        (shapes_of(grid, &[Layer::DiffCont]), shapes_of(grid, &[Layer::GatPoly]), frame.contact_gate),
        (shapes_of(grid, &[Layer::Keep2]), shapes_of(grid, &[Layer::Metal2]), frame.m2_space),
    ];
    for (first, second, space) in exclusive {
        for (a, b) in close_pairs(&first, &second, space) {
            pairs.push((a, b, Relation::Exclusive));
        }
    }
    pairs.sort_by(|x, y| (x.0, x.1).cmp(&(y.0, y.1)));
    Conflicts { pairs: without_implied(grid, pairs) }
}

/// Drop a pair that a node which one of the items needs already settles with the other item.
fn without_implied(grid: &Grid, pairs: Vec<(usize, usize, Relation)>) -> Vec<(usize, usize, Relation)> {
    let apart: HashSet<(usize, usize)> = pairs.iter().map(|(a, b, _)| (*a, *b)).collect();
    let never: HashSet<(usize, usize)> =
        pairs.iter().filter(|(_, _, relation)| *relation == Relation::Exclusive).map(|(a, b, _)| (*a, *b)).collect();
    let nodes = |item: usize| grid.items[item].ends.iter().filter_map(|end| if let End::Node(node) = end { Some(*node) } else { None });
    let implied = |a: usize, b: usize, set: &HashSet<(usize, usize)>| {
        nodes(a).any(|node| node != b && set.contains(&(node.min(b), node.max(b))))
            || nodes(b).any(|node| node != a && set.contains(&(node.min(a), node.max(a))))
    };
    pairs
        .into_iter()
        .filter(|(a, b, relation)| match relation {
            Relation::Foreign => !implied(*a, *b, &apart),
            Relation::Exclusive => !implied(*a, *b, &never),
            Relation::Bridged(_) => true,
        })
        .collect()
}

/// Foreign where the two items touch and their own shapes fill every gap between them, otherwise bridged by the
/// items that fill what is left of the gaps, or exclusive where nothing fills them.
fn spacing_relation(grid: &Grid, layer: Layer, space: i64, a: usize, b: usize, shapes: &[(usize, Rect)]) -> Relation {
    let of = |item: usize| -> Vec<Rect> { grid.items[item].shapes.iter().filter(|(l, _, _)| *l == layer).map(|(_, rect, _)| *rect).collect() };
    let (shapes_a, shapes_b) = (of(a), of(b));
    let own: Vec<Rect> = shapes_a.iter().chain(&shapes_b).copied().collect();

    // the gaps between a shape of each that do not touch, less what the two items' own shapes cover
    let gaps: Vec<Rect> = shapes_a
        .iter()
        .flat_map(|ra| shapes_b.iter().map(move |rb| (ra, rb)))
        .filter(|(ra, rb)| !ra.touches(rb) && distance(ra, rb) < space as f64)
        .flat_map(|(ra, rb)| uncovered(&gap(ra, rb), &own))
        .collect();
    let touching = shapes_a.iter().any(|ra| shapes_b.iter().any(|rb| ra.touches(rb)));
    if touching && gaps.is_empty() {
        return Relation::Foreign;
    }
    let leftmost = gaps.iter().map(|g| g.x0).min().unwrap_or(i64::MAX);
    let mut bridges = BTreeSet::new();
    for (c, rc) in shapes {
        if rc.x0 > leftmost {
            break;
        }
        if *c == a || *c == b || grid.items[*c].fixed.is_some() {
            continue;
        }
        let drawn: Vec<Rect> = grid.items[*c].shapes.iter().filter(|(l, _, drawn)| *l == layer && *drawn).map(|(_, rect, _)| *rect).collect();
        let joins = shapes_a.iter().any(|ra| drawn.iter().any(|r| ra.touches(r))) && shapes_b.iter().any(|rb| drawn.iter().any(|r| rb.touches(r)));
        let fills = gaps.iter().all(|g| uncovered(g, &drawn).is_empty());
        if joins && fills {
            bridges.insert(*c);
        }
    }

    // a notch that nothing can fill keeps the two items apart whatever their nets
    if bridges.is_empty() {
        Relation::Exclusive
    } else {
        Relation::Bridged(bridges.into_iter().collect())
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::grid::{Item, What};
    use std::collections::HashMap;

    fn wire(index: usize, rect: Rect) -> Item {
        Item { what: What::Fixed(index), name: format!("w{index}"), shapes: vec![(Layer::Metal1, rect, true)], ends: vec![], nets: vec![0, 1], fixed: None, cost: 1, span: (rect.x0, rect.x1) }
    }

    fn grid(items: Vec<Item>) -> Grid {
        Grid {
            nets: vec!["a".into(), "b".into()],
            supply: [2, 3],
            stops: vec![],
            tracks: vec![],
            items,
            index: HashMap::new(),
            terminals: vec![],
            activ: vec![],
            heights: vec![],
            m1_area: 0,
            m1_width: 0,
        }
    }

    fn frame() -> Frame {
        crate::frame::committed()
    }

    #[test]
    fn metal1_pairs_at_and_below_the_space() {
        eprintln!("conflicts: two Metal1 wires at the kit's 0.18 um are free, 5 nm closer they clash");
        let frame = frame();
        let apart = grid(vec![wire(0, Rect::new(0, 0, 1000, 160)), wire(1, Rect::new(0, 340, 1000, 500))]);
        assert!(build(&frame, &apart).pairs.is_empty(), "wires 0.18 um apart were paired");
        let close = grid(vec![wire(0, Rect::new(0, 0, 1000, 160)), wire(1, Rect::new(0, 335, 1000, 495))]);
        let pairs = build(&frame, &close).pairs;
        assert_eq!(pairs.len(), 1, "wires 0.175 um apart were not paired");
        assert_eq!(pairs[0].2, Relation::Exclusive, "a notch nothing fills must keep the wires apart");
    }

    fn poly(index: usize, rects: &[Rect]) -> Item {
        let shapes = rects.iter().map(|rect| (Layer::GatPoly, *rect, true)).collect();
        Item { what: What::Fixed(index), name: format!("p{index}"), shapes, ends: vec![], nets: vec![0, 1], fixed: None, cost: 1, span: (rects[0].x0, rects[0].x1) }
    }

    #[test]
    fn touching_pads_that_leave_a_notch_are_kept_apart() {
        eprintln!("conflicts: two gate pads of one gate that touch through a line leave a 0.06 um GatPoly notch, so they are exclusive, or bridged by a filler");
        let frame = frame();
        // a pad above the gate end with its line down the gate, and a pad beside the gate 0.06 um below it
        let top = poly(0, &[Rect::new(230, 1920, 530, 2220), Rect::new(315, 1500, 445, 1920)]);
        let side = poly(1, &[Rect::new(315, 1560, 785, 1860)]);
        let pairs = build(&frame, &grid(vec![top.clone(), side.clone()])).pairs;
        assert_eq!(pairs, vec![(0, 1, Relation::Exclusive)]);

        // a filler across the notch bridges it
        let filler = poly(2, &[Rect::new(400, 1850, 540, 1930)]);
        let pairs = build(&frame, &grid(vec![top.clone(), side.clone(), filler])).pairs;
        let between = pairs.iter().find(|(a, b, _)| (*a, *b) == (0, 1)).expect("the two pads were not paired");
        assert_eq!(between.2, Relation::Bridged(vec![2]));

        // pads on the two sides of the gate, joined through the gate's own line, leave no notch
        let left = poly(0, &[Rect::new(-155, 1560, 445, 1860)]);
        let right = poly(1, &[Rect::new(315, 1560, 915, 1860)]);
        assert_eq!(build(&frame, &grid(vec![left, right])).pairs, vec![(0, 1, Relation::Foreign)]);

        // a side pad level with the top pad's lower edge leaves no notch
        let level = poly(1, &[Rect::new(315, 1620, 785, 1920)]);
        assert_eq!(build(&frame, &grid(vec![top, level])).pairs, vec![(0, 1, Relation::Foreign)]);
    }

    #[test]
    fn touching_wires_are_foreign_and_a_filled_notch_is_bridged() {
        eprintln!("conflicts: touching wires may share a net, a gap that a third wire fills is bridged by it");
        let frame = frame();
        let touching = grid(vec![wire(0, Rect::new(0, 0, 500, 160)), wire(1, Rect::new(500, 0, 1000, 160))]);
        assert_eq!(build(&frame, &touching).pairs[0].2, Relation::Foreign);
        let notch = grid(vec![
            wire(0, Rect::new(0, 0, 400, 160)),
            wire(1, Rect::new(500, 0, 900, 160)),
            wire(2, Rect::new(300, 0, 600, 160)),
        ]);
        let pairs = build(&frame, &notch).pairs;
        let between = pairs.iter().find(|(a, b, _)| (*a, *b) == (0, 1)).expect("the two ends were not paired");
        assert_eq!(between.2, Relation::Bridged(vec![2]));
    }
}
