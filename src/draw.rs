// Cell geometry from the routing answer

use crate::geom::Shape;
use crate::grid::{Grid, Layer, What};

fn layer_name(layer: Layer) -> Option<&'static str> {
    match layer {
        Layer::Activ => Some("Activ"),
        Layer::GatPoly => Some("GatPoly"),
        Layer::DiffCont | Layer::PolyCont => Some("Cont"),
        Layer::Metal1 => Some("Metal1"),
        Layer::Via1 => Some("Via1"),
        Layer::Metal2 => Some("Metal2"),
        Layer::Keep2 => None,
    }
}

/// Drawn shapes of the fixed items and of every used item, with their nets.
pub fn shapes(grid: &Grid, used: &[Option<usize>]) -> Vec<Shape> {
    let mut shapes = Vec::new();
    for (index, item) in grid.items.iter().enumerate() {
        let net = match (item.fixed, used[index]) {
            (Some(owner), _) => (owner != usize::MAX).then_some(owner),
            (None, Some(net)) => Some(net),
            (None, None) => continue,
        };
        for (layer, rect, drawn) in &item.shapes {
            let Some(name) = layer_name(*layer) else { continue };
            if *drawn {
                shapes.push(Shape { layer: name.into(), rect: *rect, net: net.map(|net| grid.nets[net].clone()) });
            }
        }
    }
    shapes
}

pub struct Usage {
    pub metal2_length: i64,
    pub vias: usize,
    pub channel_length: i64,
    pub jog_length: i64,
}

/// Metal2 length, vias and gate poly outside the gate lines that a routing uses.
pub fn usage(grid: &Grid, used: &[Option<usize>]) -> Usage {
    let mut usage = Usage { metal2_length: 0, vias: 0, channel_length: 0, jog_length: 0 };
    for (index, item) in grid.items.iter().enumerate() {
        if used[index].is_none() {
            continue;
        }
        let length = item.span.1 - item.span.0;
        match item.what {
            What::Wire2H(..) => usage.metal2_length += length - grid.items[index].shapes[0].1.y1 + grid.items[index].shapes[0].1.y0,
            What::Wire2V(_, k) => usage.metal2_length += grid.heights[k + 1] - grid.heights[k],
            What::Via(..) => usage.vias += 1,
            What::Channel(..) => usage.channel_length += length,
            What::Jog(..) => usage.jog_length += length,
            _ => {}
        }
    }
    usage
}
